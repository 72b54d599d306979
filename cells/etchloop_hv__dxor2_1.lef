# etchloop_hv__dxor2_1, written by etchloop.views from build/gds/etchloop_hv__dxor2_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO etchloop_hv__dxor2_1
  CLASS CORE ;
  FOREIGN etchloop_hv__dxor2_1 ;
  ORIGIN 0 0 ;
  SIZE 10.080 BY 4.070 ;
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
        RECT 7.145 1.930 7.545 2.510 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.030 1.930 4.665 2.510 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.015 1.930 3.420 2.510 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.080 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.080 2.280 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.280 10.080 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 10.080 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.185 1.025 9.465 3.735 ;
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
      RECT 0.000 -0.120 10.080 0.120 ;
      RECT 0.000 3.950 10.080 4.190 ;
      RECT 0.635 2.045 0.845 3.620 ;
      RECT 1.045 0.120 1.255 1.395 ;
      RECT 1.045 3.005 1.255 3.950 ;
      RECT 1.935 0.120 2.145 1.725 ;
      RECT 1.945 2.670 2.155 3.655 ;
      RECT 2.755 0.310 5.260 0.500 ;
      RECT 2.755 0.500 2.965 1.660 ;
      RECT 3.620 0.930 3.830 2.880 ;
      RECT 4.440 0.820 4.650 1.660 ;
      RECT 5.050 0.500 5.260 1.660 ;
      RECT 5.870 0.930 6.080 3.620 ;
      RECT 6.735 0.820 6.945 1.660 ;
      RECT 7.465 3.285 7.675 3.655 ;
      RECT 7.555 0.120 7.765 1.725 ;
      RECT 8.365 0.120 8.575 1.395 ;
      RECT 8.365 3.005 8.575 3.950 ;
      RECT 8.775 2.045 8.985 2.880 ;
    LAYER met1 ;
      RECT 0.575 3.380 7.735 3.650 ;
      RECT 1.885 2.640 9.045 2.910 ;
      RECT 4.380 0.790 7.005 1.060 ;
  END
END etchloop_hv__dxor2_1

END LIBRARY
