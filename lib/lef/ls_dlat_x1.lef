VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_dlat_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ls_dlat_x1 0 0 ;
  SIZE 17.280 BY 7.560 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 5.460 0.580 6.720 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 1.680 1.540 2.940 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 0.840 13.060 2.100 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.590 17.280 3.970 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
        RECT 0.000 7.340 17.280 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 5.910 0.635 6.220 ;
      RECT 0.865 6.400 1.075 6.830 ;
      RECT 0.355 6.400 0.565 7.560 ;
      RECT 0.325 5.300 0.635 5.610 ;
      RECT 0.865 4.690 1.075 5.120 ;
      RECT 0.355 3.780 0.565 5.020 ;
      RECT 10.830 1.340 11.140 1.650 ;
      RECT 13.210 0.000 13.420 1.010 ;
      RECT 12.380 0.730 12.590 1.160 ;
      RECT 11.550 0.000 11.760 1.010 ;
      RECT 10.720 0.730 10.930 1.160 ;
      RECT 9.890 0.000 10.100 1.010 ;
      RECT 14.980 5.910 15.290 6.220 ;
      RECT 13.600 5.910 13.910 6.220 ;
      RECT 11.940 5.910 12.250 6.220 ;
      RECT 8.510 5.910 8.820 6.220 ;
      RECT 7.640 5.910 7.950 6.220 ;
      RECT 15.450 6.550 15.660 7.560 ;
      RECT 14.620 6.400 14.830 6.830 ;
      RECT 13.790 6.550 14.000 7.560 ;
      RECT 12.960 6.400 13.170 6.830 ;
      RECT 12.130 6.550 12.340 7.560 ;
      RECT 11.300 6.400 11.510 6.830 ;
      RECT 10.470 6.550 10.680 7.560 ;
      RECT 9.640 6.400 9.850 6.830 ;
      RECT 8.810 6.550 9.020 7.560 ;
      RECT 7.280 6.400 7.490 6.830 ;
      RECT 4.675 5.910 4.985 6.220 ;
      RECT 5.140 6.400 5.350 6.830 ;
      RECT 4.310 6.400 4.520 6.830 ;
      RECT 3.480 6.400 3.690 6.830 ;
      RECT 2.650 6.400 2.860 6.830 ;
      RECT 1.820 6.400 2.030 6.830 ;
      RECT 7.230 1.340 7.540 1.650 ;
      RECT 8.050 1.340 8.360 1.650 ;
      RECT 8.920 1.340 9.230 1.650 ;
      RECT 6.870 0.730 7.080 1.160 ;
      RECT 8.550 0.000 8.760 1.160 ;
      RECT 9.380 0.730 9.590 1.160 ;
      RECT 4.255 1.340 4.565 1.650 ;
      RECT 3.435 1.340 3.745 1.650 ;
      RECT 4.715 0.730 4.925 1.160 ;
      RECT 3.885 0.000 4.095 1.160 ;
      RECT 3.055 0.730 3.265 1.160 ;
      RECT 8.510 1.950 8.820 2.260 ;
      RECT 8.970 2.440 9.180 3.170 ;
      RECT 8.140 2.570 8.350 3.300 ;
      RECT 15.800 5.300 16.110 5.610 ;
      RECT 11.245 5.300 11.555 5.610 ;
      RECT 16.270 4.260 16.480 4.990 ;
      RECT 15.440 4.390 15.650 5.120 ;
      RECT 14.610 4.260 14.820 4.990 ;
      RECT 13.780 4.390 13.990 5.120 ;
      RECT 12.950 4.260 13.160 4.990 ;
      RECT 12.120 4.390 12.330 5.120 ;
      RECT 11.290 4.260 11.500 4.990 ;
      RECT 5.645 1.950 5.955 2.260 ;
      RECT 5.135 1.950 5.445 2.260 ;
      RECT 4.255 1.950 4.565 2.260 ;
      RECT 6.105 2.440 6.315 2.870 ;
      RECT 4.675 2.440 4.885 3.380 ;
      RECT 3.895 2.440 4.105 2.870 ;
      RECT 5.545 5.300 5.855 5.610 ;
      RECT 8.050 5.300 8.360 5.610 ;
      RECT 8.920 5.300 9.230 5.610 ;
      RECT 10.000 5.300 10.310 5.610 ;
      RECT 3.900 4.690 4.110 5.120 ;
      RECT 7.280 4.180 7.490 5.120 ;
      RECT 8.560 4.690 8.770 5.120 ;
      RECT 9.690 4.180 9.900 5.120 ;
      RECT 10.470 4.690 10.680 5.120 ;
      RECT 13.720 1.950 14.030 2.260 ;
      RECT 15.390 1.950 15.700 2.260 ;
      RECT 13.360 2.440 13.570 2.870 ;
      RECT 14.190 2.590 14.400 3.020 ;
      RECT 15.020 2.440 15.230 2.870 ;
      RECT 15.850 2.590 16.060 3.020 ;
      RECT 11.240 1.950 11.550 2.260 ;
      RECT 11.710 2.440 11.920 2.870 ;
      RECT 10.880 2.440 11.090 2.870 ;
      RECT 10.050 2.440 10.260 2.870 ;
      RECT 12.530 2.590 12.740 3.020 ;
    LAYER Metal2 ;
      RECT 10.680 0.915 12.630 1.115 ;
      RECT 9.600 6.445 11.550 6.645 ;
      RECT 12.080 4.875 14.030 5.075 ;
      RECT 0.870 5.525 1.070 6.690 ;
      RECT 0.380 5.920 0.580 6.650 ;
      RECT 0.870 4.830 1.070 5.815 ;
      RECT 0.380 5.310 0.580 6.235 ;
      RECT 12.125 0.870 12.325 1.615 ;
      RECT 10.885 1.350 11.085 5.395 ;
      RECT 9.645 4.685 9.845 6.690 ;
      RECT 14.625 5.525 14.825 6.690 ;
      RECT 12.965 6.365 13.165 7.095 ;
      RECT 7.285 5.105 7.485 6.690 ;
      RECT 15.035 4.685 15.235 6.210 ;
      RECT 13.655 5.525 13.855 6.255 ;
      RECT 11.995 5.920 12.195 6.650 ;
      RECT 8.565 5.525 8.765 6.255 ;
      RECT 7.695 2.165 7.895 6.210 ;
      RECT 5.145 6.365 5.345 7.095 ;
      RECT 4.315 4.265 4.515 6.690 ;
      RECT 3.485 6.365 3.685 7.095 ;
      RECT 2.655 4.265 2.855 6.690 ;
      RECT 1.825 6.365 2.025 7.095 ;
      RECT 4.730 5.525 4.930 6.255 ;
      RECT 6.875 0.870 7.075 5.395 ;
      RECT 9.385 0.870 9.585 2.455 ;
      RECT 7.285 1.350 7.485 2.080 ;
      RECT 8.105 1.325 8.305 2.055 ;
      RECT 8.975 1.350 9.175 2.080 ;
      RECT 4.720 0.870 4.920 2.035 ;
      RECT 3.060 0.870 3.260 1.615 ;
      RECT 4.310 1.350 4.510 2.455 ;
      RECT 3.490 1.350 3.690 5.395 ;
      RECT 8.975 2.440 9.175 4.975 ;
      RECT 8.145 3.010 8.345 3.925 ;
      RECT 8.565 1.960 8.765 4.555 ;
      RECT 12.125 1.325 12.325 5.120 ;
      RECT 16.275 3.635 16.475 4.550 ;
      RECT 15.445 4.830 15.645 5.815 ;
      RECT 14.615 3.635 14.815 4.550 ;
      RECT 12.955 3.635 13.155 4.550 ;
      RECT 11.295 3.635 11.495 4.550 ;
      RECT 15.855 4.685 16.055 5.600 ;
      RECT 11.300 5.105 11.500 5.835 ;
      RECT 6.110 2.440 6.310 5.395 ;
      RECT 4.680 3.090 4.880 3.925 ;
      RECT 3.900 1.745 4.100 2.730 ;
      RECT 5.700 1.960 5.900 2.690 ;
      RECT 5.190 1.325 5.390 2.250 ;
      RECT 4.310 1.960 4.510 2.690 ;
      RECT 3.905 4.685 4.105 5.415 ;
      RECT 7.285 3.635 7.485 4.470 ;
      RECT 8.565 4.265 8.765 5.120 ;
      RECT 9.695 3.635 9.895 4.470 ;
      RECT 10.475 1.325 10.675 5.120 ;
      RECT 5.600 5.310 5.800 6.040 ;
      RECT 8.105 4.685 8.305 5.600 ;
      RECT 8.975 5.310 9.175 6.040 ;
      RECT 10.055 5.105 10.255 5.835 ;
      RECT 13.365 2.165 13.565 2.895 ;
      RECT 14.195 2.710 14.395 3.925 ;
      RECT 15.025 2.440 15.225 3.170 ;
      RECT 15.855 2.710 16.055 3.925 ;
      RECT 13.775 1.745 13.975 2.475 ;
      RECT 15.445 1.960 15.645 5.815 ;
      RECT 11.715 2.440 11.915 3.170 ;
      RECT 10.885 2.440 11.085 5.395 ;
      RECT 10.055 2.440 10.255 3.170 ;
      RECT 11.295 1.745 11.495 2.475 ;
      RECT 12.535 2.710 12.735 3.925 ;
    LAYER Metal3 ;
      RECT 1.295 2.210 4.555 2.410 ;
      RECT 0.335 5.990 12.240 6.190 ;
      RECT 12.080 1.370 13.105 1.570 ;
      RECT 3.855 1.790 14.020 1.990 ;
      RECT 5.655 2.210 13.610 2.410 ;
      RECT 1.780 6.410 13.210 6.610 ;
      RECT 0.825 5.570 4.975 5.770 ;
      RECT 3.860 4.730 16.100 4.930 ;
      RECT 2.610 4.310 8.810 4.510 ;
      RECT 3.015 1.370 10.720 1.570 ;
      RECT 3.445 5.150 11.545 5.350 ;
      RECT 10.010 2.630 15.270 2.830 ;
      RECT 5.555 5.570 15.690 5.770 ;
  END
END ls_dlat_x1

END LIBRARY
