VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_up_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_up_x1 0 0 ;
  SIZE 10.560 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.260 0.580 2.520 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 5.040 1.540 6.300 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.560 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.590 10.560 3.970 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.560 0.220 ;
        RECT 0.000 7.340 10.560 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 1.340 0.635 1.650 ;
      RECT 0.865 0.730 1.075 1.160 ;
      RECT 0.355 0.000 0.565 1.160 ;
      RECT 0.325 1.950 0.635 2.260 ;
      RECT 0.865 2.440 1.075 2.870 ;
      RECT 0.355 2.540 0.565 3.780 ;
      RECT 3.435 1.340 3.745 1.650 ;
      RECT 5.585 0.000 5.795 1.010 ;
      RECT 4.755 0.730 4.965 1.160 ;
      RECT 3.925 0.000 4.135 1.010 ;
      RECT 3.095 0.730 3.305 1.160 ;
      RECT 2.265 0.000 2.475 1.010 ;
      RECT 1.695 5.910 2.005 6.220 ;
      RECT 4.705 5.910 5.015 6.220 ;
      RECT 1.735 6.550 1.945 7.560 ;
      RECT 2.565 6.400 2.775 6.830 ;
      RECT 3.395 6.550 3.605 7.560 ;
      RECT 4.225 6.400 4.435 6.830 ;
      RECT 5.055 6.550 5.265 7.560 ;
      RECT 5.885 6.400 6.095 6.830 ;
      RECT 6.715 6.550 6.925 7.560 ;
      RECT 8.745 1.340 9.055 1.650 ;
      RECT 10.035 0.730 10.245 1.160 ;
      RECT 9.205 0.730 9.415 1.160 ;
      RECT 8.375 0.730 8.585 1.160 ;
      RECT 7.545 0.730 7.755 1.160 ;
      RECT 6.715 0.730 6.925 1.160 ;
      RECT 5.125 1.950 5.435 2.260 ;
      RECT 5.680 1.950 5.990 2.260 ;
      RECT 4.755 2.440 4.965 3.170 ;
      RECT 5.585 2.570 5.795 3.300 ;
      RECT 6.415 2.440 6.625 3.170 ;
      RECT 7.245 2.570 7.455 3.300 ;
      RECT 8.075 2.440 8.285 3.170 ;
      RECT 8.905 2.570 9.115 3.300 ;
      RECT 4.705 5.300 5.015 5.610 ;
      RECT 5.535 5.300 5.845 5.610 ;
      RECT 6.665 5.300 6.975 5.610 ;
      RECT 3.895 4.690 4.105 5.120 ;
      RECT 5.175 4.690 5.385 5.120 ;
      RECT 6.305 4.690 6.515 5.120 ;
      RECT 9.685 4.690 9.895 5.120 ;
      RECT 3.895 2.590 4.105 3.020 ;
    LAYER Metal2 ;
      RECT 3.055 0.915 5.005 1.115 ;
      RECT 4.185 6.445 6.135 6.645 ;
      RECT 6.375 2.485 8.325 2.685 ;
      RECT 0.870 0.870 1.070 1.615 ;
      RECT 0.380 1.350 0.580 2.080 ;
      RECT 0.870 1.325 1.070 2.730 ;
      RECT 0.380 1.745 0.580 2.475 ;
      RECT 4.760 0.870 4.960 2.455 ;
      RECT 3.490 1.350 3.690 2.080 ;
      RECT 5.590 5.525 5.790 6.690 ;
      RECT 2.570 0.905 2.770 6.690 ;
      RECT 1.750 5.525 1.950 6.255 ;
      RECT 4.760 2.165 4.960 6.210 ;
      RECT 10.040 0.870 10.240 1.600 ;
      RECT 9.210 0.870 9.410 2.035 ;
      RECT 8.380 0.870 8.580 1.600 ;
      RECT 7.550 0.870 7.750 2.035 ;
      RECT 6.720 0.870 6.920 1.600 ;
      RECT 8.800 1.325 9.000 2.055 ;
      RECT 6.720 2.440 6.920 5.815 ;
      RECT 4.760 2.165 4.960 2.895 ;
      RECT 5.590 3.010 5.790 3.925 ;
      RECT 7.250 3.010 7.450 3.925 ;
      RECT 8.910 3.010 9.110 3.925 ;
      RECT 5.180 1.745 5.380 2.475 ;
      RECT 5.735 1.960 5.935 2.690 ;
      RECT 3.900 3.635 4.100 5.120 ;
      RECT 5.180 1.745 5.380 5.120 ;
      RECT 6.310 3.635 6.510 5.120 ;
      RECT 9.690 2.165 9.890 5.120 ;
      RECT 4.760 2.165 4.960 5.600 ;
      RECT 5.590 5.310 5.790 6.040 ;
      RECT 6.720 5.310 6.920 6.040 ;
      RECT 3.900 2.710 4.100 3.925 ;
    LAYER Metal3 ;
      RECT 0.335 1.790 3.735 1.990 ;
      RECT 1.295 5.570 6.965 5.770 ;
      RECT 2.525 0.950 10.285 1.150 ;
      RECT 0.825 1.370 9.045 1.570 ;
      RECT 4.715 2.210 9.935 2.410 ;
      RECT 5.135 1.790 9.455 1.990 ;
  END
END ls_up_x1

END LIBRARY
