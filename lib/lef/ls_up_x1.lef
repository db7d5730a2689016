VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_up_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_up_x1 0 0 ;
  SIZE 12.000 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.420 1.300 1.680 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 3.780 10.900 5.040 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.590 12.000 3.970 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
        RECT 0.000 7.340 12.000 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 5.910 0.715 6.220 ;
      RECT 0.865 6.400 1.075 6.830 ;
      RECT 0.355 6.400 0.565 7.560 ;
      RECT 0.405 1.950 0.715 2.260 ;
      RECT 0.865 2.440 1.075 2.870 ;
      RECT 0.355 2.540 0.565 3.780 ;
      RECT 8.070 1.340 8.380 1.650 ;
      RECT 7.240 1.340 7.550 1.650 ;
      RECT 6.410 1.340 6.720 1.650 ;
      RECT 5.580 1.340 5.890 1.650 ;
      RECT 4.750 1.340 5.060 1.650 ;
      RECT 3.920 1.340 4.230 1.650 ;
      RECT 3.090 1.340 3.400 1.650 ;
      RECT 2.260 1.340 2.570 1.650 ;
      RECT 8.535 0.000 8.745 1.010 ;
      RECT 7.705 0.730 7.915 1.160 ;
      RECT 6.875 0.000 7.085 1.010 ;
      RECT 6.045 0.730 6.255 1.160 ;
      RECT 5.215 0.000 5.425 1.010 ;
      RECT 4.385 0.730 4.595 1.160 ;
      RECT 3.555 0.000 3.765 1.010 ;
      RECT 2.725 0.730 2.935 1.160 ;
      RECT 1.895 0.000 2.105 1.010 ;
      RECT 6.825 5.910 7.135 6.220 ;
      RECT 5.995 5.910 6.305 6.220 ;
      RECT 5.165 5.910 5.475 6.220 ;
      RECT 4.335 5.910 4.645 6.220 ;
      RECT 3.505 5.910 3.815 6.220 ;
      RECT 2.675 5.910 2.985 6.220 ;
      RECT 7.290 6.400 7.500 6.830 ;
      RECT 6.460 6.550 6.670 7.560 ;
      RECT 5.630 6.400 5.840 6.830 ;
      RECT 4.800 6.400 5.010 6.830 ;
      RECT 3.970 6.400 4.180 6.830 ;
      RECT 3.140 6.400 3.350 6.830 ;
      RECT 2.310 6.400 2.520 6.830 ;
      RECT 8.070 1.950 8.380 2.260 ;
      RECT 7.240 1.950 7.550 2.260 ;
      RECT 6.410 1.950 6.720 2.260 ;
      RECT 5.580 1.950 5.890 2.260 ;
      RECT 4.750 1.950 5.060 2.260 ;
      RECT 8.535 2.570 8.745 3.300 ;
      RECT 7.705 2.440 7.915 3.170 ;
      RECT 6.875 2.570 7.085 3.300 ;
      RECT 6.045 2.440 6.255 3.170 ;
      RECT 5.215 2.570 5.425 3.300 ;
      RECT 4.385 2.440 4.595 3.170 ;
      RECT 5.550 5.300 5.860 5.610 ;
      RECT 7.290 4.690 7.500 5.120 ;
      RECT 3.910 4.690 4.120 5.120 ;
      RECT 9.535 5.300 9.845 5.610 ;
      RECT 8.330 5.300 8.640 5.610 ;
      RECT 10.225 4.690 10.435 5.120 ;
      RECT 8.945 4.690 9.155 5.120 ;
      RECT 7.815 4.690 8.025 5.120 ;
      RECT 9.995 2.590 10.205 3.020 ;
    LAYER Metal2 ;
      RECT 0.870 6.160 1.070 6.890 ;
      RECT 0.460 0.905 0.660 6.210 ;
      RECT 0.870 2.440 1.070 6.655 ;
      RECT 0.460 0.905 0.660 2.250 ;
      RECT 7.710 0.870 7.910 4.555 ;
      RECT 6.050 0.870 6.250 4.555 ;
      RECT 4.390 0.870 4.590 2.035 ;
      RECT 2.730 0.870 2.930 2.035 ;
      RECT 8.125 1.325 8.325 2.055 ;
      RECT 7.295 1.325 7.495 2.055 ;
      RECT 6.465 1.325 6.665 2.055 ;
      RECT 5.635 1.325 5.835 2.055 ;
      RECT 4.805 0.905 5.005 1.640 ;
      RECT 3.975 0.905 4.175 1.640 ;
      RECT 3.145 0.905 3.345 1.640 ;
      RECT 2.315 0.905 2.515 1.640 ;
      RECT 7.295 6.370 7.495 7.100 ;
      RECT 5.635 6.370 5.835 7.100 ;
      RECT 4.805 5.945 5.005 6.690 ;
      RECT 3.975 6.370 4.175 7.100 ;
      RECT 3.145 5.945 3.345 6.690 ;
      RECT 2.315 6.370 2.515 7.100 ;
      RECT 6.880 4.265 7.080 6.210 ;
      RECT 6.050 4.265 6.250 6.210 ;
      RECT 5.220 5.920 5.420 6.655 ;
      RECT 4.390 5.920 4.590 6.655 ;
      RECT 3.560 5.920 3.760 6.655 ;
      RECT 2.730 5.920 2.930 6.655 ;
      RECT 8.540 3.010 8.740 3.925 ;
      RECT 7.710 2.440 7.910 4.555 ;
      RECT 6.880 3.010 7.080 3.925 ;
      RECT 6.050 2.440 6.250 4.555 ;
      RECT 5.220 3.010 5.420 3.925 ;
      RECT 4.390 1.745 4.590 2.730 ;
      RECT 8.125 1.630 8.325 2.360 ;
      RECT 7.295 1.630 7.495 2.360 ;
      RECT 6.465 1.630 6.665 2.360 ;
      RECT 5.635 1.630 5.835 2.360 ;
      RECT 4.805 1.960 5.005 6.235 ;
      RECT 7.295 1.745 7.495 5.120 ;
      RECT 3.915 3.635 4.115 5.120 ;
      RECT 5.605 4.265 5.805 5.600 ;
      RECT 10.230 4.830 10.430 6.235 ;
      RECT 8.950 3.635 9.150 5.120 ;
      RECT 7.820 4.830 8.020 6.235 ;
      RECT 9.590 1.745 9.790 5.600 ;
      RECT 8.385 4.265 8.585 5.600 ;
      RECT 10.000 2.710 10.200 3.925 ;
    LAYER Metal3 ;
      RECT 0.415 0.950 5.050 1.150 ;
      RECT 5.560 4.310 10.945 4.510 ;
      RECT 2.270 6.830 7.540 7.030 ;
      RECT 0.825 6.410 5.465 6.610 ;
      RECT 2.685 1.790 9.835 1.990 ;
      RECT 3.100 5.990 10.475 6.190 ;
  END
END ls_up_x1

END LIBRARY
