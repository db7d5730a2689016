VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_up_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_up_x4 0 0 ;
  SIZE 23.520 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 0.840 0.580 2.100 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.500 4.620 21.700 5.880 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 23.520 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.590 23.520 3.970 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 23.520 0.220 ;
        RECT 0.000 7.340 23.520 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 1.340 0.635 1.650 ;
      RECT 0.865 0.730 1.075 1.160 ;
      RECT 0.355 0.000 0.565 1.160 ;
      RECT 0.325 1.950 0.635 2.260 ;
      RECT 0.865 2.440 1.075 3.070 ;
      RECT 0.355 2.470 0.565 3.780 ;
      RECT 10.415 1.340 10.725 1.650 ;
      RECT 3.045 1.340 3.355 1.650 ;
      RECT 15.440 0.000 15.650 1.010 ;
      RECT 14.610 0.730 14.820 1.160 ;
      RECT 13.780 0.000 13.990 1.010 ;
      RECT 12.950 0.730 13.160 1.160 ;
      RECT 12.120 0.000 12.330 1.010 ;
      RECT 11.290 0.730 11.500 1.160 ;
      RECT 10.460 0.000 10.670 1.010 ;
      RECT 9.630 0.730 9.840 1.160 ;
      RECT 8.800 0.000 9.010 1.010 ;
      RECT 7.970 0.730 8.180 1.160 ;
      RECT 7.140 0.000 7.350 1.010 ;
      RECT 6.310 0.730 6.520 1.160 ;
      RECT 5.480 0.000 5.690 1.010 ;
      RECT 4.650 0.730 4.860 1.160 ;
      RECT 3.820 0.000 4.030 1.010 ;
      RECT 2.990 0.730 3.200 1.160 ;
      RECT 2.160 0.000 2.370 1.010 ;
      RECT 2.895 5.910 3.205 6.220 ;
      RECT 3.455 5.910 3.765 6.220 ;
      RECT 11.505 5.910 11.815 6.220 ;
      RECT 1.705 6.550 1.915 7.560 ;
      RECT 2.535 6.400 2.745 6.830 ;
      RECT 3.365 6.550 3.575 7.560 ;
      RECT 4.195 6.400 4.405 6.830 ;
      RECT 5.025 6.550 5.235 7.560 ;
      RECT 5.855 6.400 6.065 6.830 ;
      RECT 6.685 6.550 6.895 7.560 ;
      RECT 7.515 6.400 7.725 6.830 ;
      RECT 8.345 6.550 8.555 7.560 ;
      RECT 9.175 6.400 9.385 6.830 ;
      RECT 10.005 6.550 10.215 7.560 ;
      RECT 10.835 6.400 11.045 6.830 ;
      RECT 11.665 6.550 11.875 7.560 ;
      RECT 12.495 6.400 12.705 6.830 ;
      RECT 13.325 6.550 13.535 7.560 ;
      RECT 14.155 6.400 14.365 6.830 ;
      RECT 14.985 6.550 15.195 7.560 ;
      RECT 15.815 6.400 16.025 6.830 ;
      RECT 16.645 6.550 16.855 7.560 ;
      RECT 21.025 1.340 21.335 1.650 ;
      RECT 16.515 0.730 16.725 1.160 ;
      RECT 17.345 0.730 17.555 1.160 ;
      RECT 18.175 0.730 18.385 1.160 ;
      RECT 19.005 0.730 19.215 1.160 ;
      RECT 19.835 0.730 20.045 1.160 ;
      RECT 20.665 0.730 20.875 1.160 ;
      RECT 21.495 0.730 21.705 1.160 ;
      RECT 11.920 1.950 12.230 2.260 ;
      RECT 15.175 1.950 15.485 2.260 ;
      RECT 11.965 2.570 12.175 3.300 ;
      RECT 12.745 2.440 12.955 3.170 ;
      RECT 13.525 2.570 13.735 3.300 ;
      RECT 14.305 2.440 14.515 3.170 ;
      RECT 15.085 2.570 15.295 3.300 ;
      RECT 15.915 2.440 16.125 3.170 ;
      RECT 16.745 2.570 16.955 3.300 ;
      RECT 17.575 2.440 17.785 3.170 ;
      RECT 18.405 2.570 18.615 3.300 ;
      RECT 19.235 2.440 19.445 3.170 ;
      RECT 20.065 2.570 20.275 3.300 ;
      RECT 20.895 2.440 21.105 3.170 ;
      RECT 21.725 2.570 21.935 3.300 ;
      RECT 3.870 1.950 4.180 2.260 ;
      RECT 3.915 2.570 4.125 3.300 ;
      RECT 4.745 2.440 4.955 3.170 ;
      RECT 5.575 2.570 5.785 3.300 ;
      RECT 6.405 2.440 6.615 3.170 ;
      RECT 7.235 2.570 7.445 3.300 ;
      RECT 8.065 2.440 8.275 3.170 ;
      RECT 8.895 2.570 9.105 3.300 ;
      RECT 9.725 2.440 9.935 3.170 ;
      RECT 10.555 2.570 10.765 3.300 ;
      RECT 22.085 5.300 22.395 5.610 ;
      RECT 20.665 4.690 20.875 5.120 ;
      RECT 22.545 4.690 22.755 5.120 ;
      RECT 10.505 5.300 10.815 5.610 ;
      RECT 10.965 4.690 11.175 5.120 ;
      RECT 9.835 4.690 10.045 5.120 ;
      RECT 12.240 5.300 12.550 5.610 ;
      RECT 13.935 4.690 14.145 5.120 ;
      RECT 11.555 4.690 11.765 5.120 ;
      RECT 19.415 4.540 19.625 4.970 ;
    LAYER Metal2 ;
      RECT 2.950 0.915 14.860 1.115 ;
      RECT 4.155 6.445 16.065 6.645 ;
      RECT 15.875 2.485 21.145 2.685 ;
      RECT 12.705 2.485 14.555 2.685 ;
      RECT 4.705 2.485 9.975 2.685 ;
      RECT 0.870 0.870 1.070 2.035 ;
      RECT 0.380 1.325 0.580 2.055 ;
      RECT 0.870 1.745 1.070 2.730 ;
      RECT 0.380 1.325 0.580 2.250 ;
      RECT 3.925 0.870 4.125 2.455 ;
      RECT 10.470 1.325 10.670 2.055 ;
      RECT 3.100 1.325 3.300 2.055 ;
      RECT 15.805 5.105 16.005 6.690 ;
      RECT 2.540 0.905 2.740 6.690 ;
      RECT 2.950 5.105 3.150 6.210 ;
      RECT 3.510 2.165 3.710 6.210 ;
      RECT 11.560 2.165 11.760 6.210 ;
      RECT 16.520 0.870 16.720 1.600 ;
      RECT 17.350 0.870 17.550 1.615 ;
      RECT 18.180 0.870 18.380 1.600 ;
      RECT 19.010 0.870 19.210 1.615 ;
      RECT 19.840 0.870 20.040 1.600 ;
      RECT 20.670 0.870 20.870 1.615 ;
      RECT 21.500 0.870 21.700 1.600 ;
      RECT 21.080 1.350 21.280 2.080 ;
      RECT 16.215 2.440 16.415 5.395 ;
      RECT 12.750 2.165 12.950 2.895 ;
      RECT 11.970 3.010 12.170 3.925 ;
      RECT 13.530 3.010 13.730 3.925 ;
      RECT 15.090 3.010 15.290 3.925 ;
      RECT 16.750 3.010 16.950 3.925 ;
      RECT 18.410 3.010 18.610 3.925 ;
      RECT 20.070 3.010 20.270 3.925 ;
      RECT 21.730 3.010 21.930 3.925 ;
      RECT 11.975 1.325 12.175 2.250 ;
      RECT 15.230 1.960 15.430 2.690 ;
      RECT 7.650 2.440 7.850 5.395 ;
      RECT 3.920 3.010 4.120 3.925 ;
      RECT 5.580 3.010 5.780 3.925 ;
      RECT 7.240 3.010 7.440 3.925 ;
      RECT 8.900 3.010 9.100 3.925 ;
      RECT 10.560 3.010 10.760 3.925 ;
      RECT 3.925 1.960 4.125 2.690 ;
      RECT 20.670 3.635 20.870 5.120 ;
      RECT 22.550 1.325 22.750 5.120 ;
      RECT 22.140 2.165 22.340 5.600 ;
      RECT 10.970 1.325 11.170 5.120 ;
      RECT 9.840 3.635 10.040 5.120 ;
      RECT 10.560 5.105 10.760 5.835 ;
      RECT 13.940 3.635 14.140 5.120 ;
      RECT 11.560 2.165 11.760 5.120 ;
      RECT 12.295 5.105 12.495 5.835 ;
      RECT 19.420 3.635 19.620 4.850 ;
    LAYER Metal3 ;
      RECT 0.335 1.370 10.715 1.570 ;
      RECT 2.905 5.150 21.745 5.350 ;
      RECT 2.495 0.950 21.745 1.150 ;
      RECT 0.825 1.790 21.325 1.990 ;
      RECT 3.465 2.210 22.385 2.410 ;
      RECT 10.925 1.370 22.795 1.570 ;
  END
END ls_up_x4

END LIBRARY
