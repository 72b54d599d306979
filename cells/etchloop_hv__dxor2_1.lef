# etchloop_hv__dxor2_1, written by etchloop.views from build/gds/etchloop_hv__dxor2_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__dxor2_1
  CLASS CORE ;
  FOREIGN etchloop_hv__dxor2_1 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 4.070 ;
  SYMMETRY X Y ;
  SITE etchloop_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.345 1.930 2.745 2.510 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.055 1.930 7.545 2.510 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.985 1.930 4.665 2.510 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.015 1.930 3.375 2.510 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.600 2.280 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.280 9.600 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 9.600 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.095 0.945 9.465 3.740 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 0.945 0.435 3.740 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 9.600 0.120 ;
      RECT 0.000 3.950 9.600 4.190 ;
      RECT 0.635 2.045 0.845 3.620 ;
      RECT 1.045 0.120 1.255 1.675 ;
      RECT 1.045 2.650 1.255 3.950 ;
      RECT 1.935 0.120 2.145 1.725 ;
      RECT 1.945 2.670 2.155 3.695 ;
      RECT 2.755 0.310 5.215 0.500 ;
      RECT 2.755 0.500 2.965 1.725 ;
      RECT 3.575 0.995 3.785 2.880 ;
      RECT 4.395 0.820 4.605 1.725 ;
      RECT 5.005 0.500 5.215 1.725 ;
      RECT 5.825 0.995 6.035 3.620 ;
      RECT 6.645 0.820 6.855 1.725 ;
      RECT 7.375 3.325 7.585 3.695 ;
      RECT 7.465 0.120 7.675 1.725 ;
      RECT 8.275 0.120 8.485 1.675 ;
      RECT 8.275 2.650 8.485 3.950 ;
      RECT 8.685 2.045 8.895 2.880 ;
    LAYER met1 ;
      RECT 0.575 3.380 7.645 3.650 ;
      RECT 1.885 2.640 8.955 2.910 ;
      RECT 4.335 0.790 6.915 1.060 ;
  END
END etchloop_hv__dxor2_1

END LIBRARY
