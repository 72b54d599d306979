# etchloop_hv__tie_1, written by etchloop.views from build/gds/etchloop_hv__tie_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__tie_1
  CLASS CORE ;
  FOREIGN etchloop_hv__tie_1 ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE etchloop_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 2.280 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.280 3.360 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.030 2.265 3.760 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.895 0.555 1.770 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 3.360 0.120 ;
      RECT 0.000 3.950 3.360 4.190 ;
      RECT 0.345 2.045 0.965 2.415 ;
      RECT 0.345 2.415 0.555 3.760 ;
      RECT 1.165 0.120 1.375 1.625 ;
      RECT 1.165 3.030 1.375 3.950 ;
      RECT 1.575 2.045 2.605 2.415 ;
      RECT 1.985 0.895 2.195 2.045 ;
      RECT 2.805 3.030 3.015 3.950 ;
  END
END etchloop_hv__tie_1

END LIBRARY
