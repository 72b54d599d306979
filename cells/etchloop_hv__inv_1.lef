# etchloop_hv__inv_1, written by etchloop.views from build/gds/etchloop_hv__inv_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__inv_1
  CLASS CORE ;
  FOREIGN etchloop_hv__inv_1 ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE etchloop_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.615 1.560 0.825 2.415 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 2.280 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.280 1.440 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 1.050 1.305 3.635 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 1.440 0.120 ;
      RECT 0.000 3.950 1.440 4.190 ;
      RECT 0.205 0.120 0.415 1.420 ;
      RECT 0.205 2.905 0.415 3.950 ;
  END
END etchloop_hv__inv_1

END LIBRARY
