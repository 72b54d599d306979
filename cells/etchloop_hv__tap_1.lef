# etchloop_hv__tap_1, written by etchloop.views from build/gds/etchloop_hv__tap_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN etchloop_hv__tap_1 ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE etchloop_hv_site ;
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
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 1.440 0.120 ;
      RECT 0.000 3.950 1.440 4.190 ;
      RECT 0.615 0.120 0.825 0.505 ;
      RECT 0.615 2.695 0.825 3.950 ;
  END
END etchloop_hv__tap_1

END LIBRARY
