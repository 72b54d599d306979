# etchloop_hv_site, written by etchloop.views from etchloop/template.py
VERSION 5.7 ;
SITE etchloop_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END etchloop_hv_site

END LIBRARY
