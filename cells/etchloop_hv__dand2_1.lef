# etchloop_hv__dand2_1, written by etchloop.views from build/gds/etchloop_hv__dand2_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__dand2_1
  CLASS CORE ;
  FOREIGN etchloop_hv__dand2_1 ;
  ORIGIN 0 0 ;
  SIZE 7.200 BY 4.070 ;
  SYMMETRY X Y ;
  SITE etchloop_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.455 1.930 4.935 2.510 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.085 1.930 3.705 2.510 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.905 1.930 4.185 2.510 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 1.930 2.475 2.510 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.200 2.280 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.280 7.200 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.200 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.765 1.025 7.065 3.735 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 1.025 0.435 3.735 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 7.200 0.120 ;
      RECT 0.000 3.950 7.200 4.190 ;
      RECT 0.635 2.045 1.865 2.415 ;
      RECT 1.045 0.120 1.255 1.395 ;
      RECT 1.045 3.005 1.255 3.950 ;
      RECT 1.675 2.415 1.865 2.700 ;
      RECT 1.675 2.700 5.255 2.890 ;
      RECT 1.855 0.120 2.065 1.725 ;
      RECT 1.945 3.285 2.155 3.655 ;
      RECT 2.675 0.995 2.885 2.700 ;
      RECT 3.495 0.120 3.705 1.725 ;
      RECT 4.315 0.995 4.525 1.725 ;
      RECT 5.045 2.890 5.255 3.655 ;
      RECT 5.135 0.995 5.345 2.045 ;
      RECT 5.135 2.045 6.565 2.415 ;
      RECT 5.945 0.120 6.155 1.395 ;
      RECT 5.945 3.005 6.155 3.950 ;
      RECT 6.355 2.415 6.565 3.620 ;
    LAYER met1 ;
      RECT 1.885 3.380 6.625 3.650 ;
  END
END etchloop_hv__dand2_1

END LIBRARY
