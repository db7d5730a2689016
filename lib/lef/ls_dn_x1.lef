VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_dn_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_dn_x1 0 0 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 5.040 7.780 6.300 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 5.460 4.900 6.720 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.590 9.600 3.970 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.135 5.980 6.445 6.290 ;
      RECT 5.685 6.470 5.895 6.900 ;
      RECT 6.515 6.470 6.725 7.560 ;
      RECT 6.545 5.370 6.855 5.680 ;
      RECT 5.275 4.240 5.485 5.190 ;
      RECT 6.055 3.780 6.265 5.180 ;
      RECT 6.835 4.240 7.045 5.190 ;
      RECT 0.515 5.980 0.825 6.290 ;
      RECT 0.155 6.470 0.365 6.900 ;
      RECT 0.665 6.585 0.875 7.560 ;
      RECT 1.175 6.470 1.385 6.900 ;
      RECT 1.685 6.585 1.895 7.560 ;
      RECT 2.195 6.470 2.405 6.900 ;
      RECT 2.705 6.585 2.915 7.560 ;
      RECT 3.215 6.470 3.425 6.900 ;
      RECT 3.725 6.585 3.935 7.560 ;
      RECT 4.235 6.470 4.445 6.900 ;
      RECT 1.335 5.370 1.645 5.680 ;
      RECT 0.355 4.535 0.565 5.190 ;
      RECT 0.865 3.780 1.075 5.135 ;
      RECT 1.375 4.535 1.585 5.190 ;
      RECT 1.885 3.780 2.095 5.135 ;
      RECT 2.395 4.535 2.605 5.190 ;
      RECT 2.905 3.780 3.115 5.135 ;
      RECT 3.415 4.535 3.625 5.190 ;
      RECT 3.925 3.780 4.135 5.135 ;
      RECT 4.435 4.535 4.645 5.190 ;
    LAYER Metal2 ;
      RECT 5.235 4.945 7.085 5.145 ;
      RECT 0.115 6.515 4.485 6.715 ;
      RECT 0.315 4.945 4.685 5.145 ;
      RECT 5.690 5.525 5.890 6.760 ;
      RECT 6.190 5.525 6.390 6.280 ;
      RECT 5.280 4.900 5.480 5.815 ;
      RECT 6.600 5.380 6.800 6.110 ;
      RECT 0.160 5.945 0.360 6.760 ;
      RECT 0.570 5.525 0.770 6.280 ;
      RECT 0.980 4.900 1.180 6.235 ;
      RECT 1.390 5.380 1.590 6.110 ;
    LAYER Metal3 ;
      RECT 6.145 5.570 7.825 5.770 ;
      RECT 0.115 5.990 4.945 6.190 ;
      RECT 0.525 5.570 5.935 5.770 ;
  END
END ls_dn_x1

END LIBRARY
