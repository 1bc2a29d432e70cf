# Written by splitdelay.lef from spec/sampler.toml and build/gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sds_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 8.400 ;
END sds_site

MACRO sds_clock_delay
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sds_clock_delay 0 0 ;
  SIZE 13.440 BY 8.400 ;
  SYMMETRY X Y ;
  SITE sds_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.960 3.260 1.920 3.460 ;
    END
  END A
  PIN VCTRL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.885 4.100 12.545 4.300 ;
    END
  END VCTRL
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.600 3.260 10.560 3.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.100 13.440 8.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 13.440 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.300 0.300 13.140 0.350 ;
      RECT 1.870 0.350 2.030 3.380 ;
      RECT 6.210 0.350 6.370 3.380 ;
      RECT 6.720 0.350 6.880 3.380 ;
      RECT 7.550 0.350 7.710 3.380 ;
      RECT 8.060 0.350 8.220 3.380 ;
      RECT 12.400 0.350 12.560 3.380 ;
      RECT 3.210 1.880 3.370 3.380 ;
      RECT 4.040 1.880 4.200 4.420 ;
      RECT 4.870 1.880 5.030 2.525 ;
      RECT 9.400 1.880 9.560 3.380 ;
      RECT 10.230 1.880 10.390 3.210 ;
      RECT 11.060 1.880 11.220 2.525 ;
      RECT 2.700 2.030 2.860 2.525 ;
      RECT 5.380 2.030 5.540 3.380 ;
      RECT 8.890 2.030 9.050 2.525 ;
      RECT 11.570 2.030 11.730 3.380 ;
      RECT 2.700 2.525 3.210 2.735 ;
      RECT 4.870 2.525 5.380 2.735 ;
      RECT 8.890 2.525 9.400 2.735 ;
      RECT 11.060 2.525 11.570 2.735 ;
      RECT 2.700 2.735 2.860 3.380 ;
      RECT 4.870 2.735 5.030 3.380 ;
      RECT 8.890 2.735 9.050 3.380 ;
      RECT 11.060 2.735 11.220 3.380 ;
      RECT 1.290 3.210 1.590 3.510 ;
      RECT 10.160 3.210 10.460 3.510 ;
      RECT 1.360 3.510 1.520 4.420 ;
      RECT 10.230 3.510 10.390 7.360 ;
      RECT 2.215 3.600 2.515 3.900 ;
      RECT 5.725 3.600 6.025 3.900 ;
      RECT 8.405 3.600 8.705 3.900 ;
      RECT 11.915 3.600 12.215 3.900 ;
      RECT 3.575 4.325 3.835 4.675 ;
      RECT 7.085 4.325 7.345 4.420 ;
      RECT 9.765 4.325 10.025 4.675 ;
      RECT 1.360 4.420 3.575 4.580 ;
      RECT 4.040 4.420 9.765 4.580 ;
      RECT 4.040 4.580 4.200 7.360 ;
      RECT 7.085 4.580 7.345 4.675 ;
      RECT 3.210 5.020 3.370 7.860 ;
      RECT 4.870 5.020 5.030 7.860 ;
      RECT 6.720 5.020 6.880 7.860 ;
      RECT 7.550 5.020 7.710 7.860 ;
      RECT 9.400 5.020 9.560 7.860 ;
      RECT 11.060 5.020 11.220 7.860 ;
      RECT 0.300 7.860 13.140 8.100 ;
    LAYER Metal2 ;
      RECT 2.890 2.525 5.350 2.735 ;
      RECT 9.080 2.525 11.540 2.735 ;
      RECT 1.250 3.170 1.630 3.550 ;
      RECT 10.120 3.170 10.500 3.550 ;
      RECT 2.220 3.605 2.510 4.345 ;
      RECT 5.730 3.605 6.020 4.345 ;
      RECT 8.410 3.605 8.700 4.345 ;
      RECT 11.920 3.605 12.210 4.345 ;
    LAYER Metal3 ;
      RECT 1.295 3.215 1.585 3.260 ;
      RECT 10.165 3.215 10.455 3.260 ;
      RECT 1.295 3.460 1.585 3.505 ;
      RECT 10.165 3.460 10.455 3.505 ;
      RECT 2.175 4.010 2.555 4.390 ;
      RECT 5.685 4.010 6.065 4.390 ;
      RECT 8.365 4.010 8.745 4.390 ;
      RECT 11.875 4.010 12.255 4.390 ;
    LAYER Metal4 ;
      RECT 2.175 4.010 2.555 4.390 ;
      RECT 5.685 4.010 6.065 4.390 ;
      RECT 8.365 4.010 8.745 4.390 ;
      RECT 11.875 4.010 12.255 4.390 ;
  END
END sds_clock_delay

MACRO sds_data_delay
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sds_data_delay 0 0 ;
  SIZE 13.440 BY 8.400 ;
  SYMMETRY X Y ;
  SITE sds_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.960 2.840 1.920 3.040 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.920 3.680 2.880 3.880 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.735 2.840 11.280 3.040 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.035 3.680 12.240 3.880 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.100 13.440 8.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 13.440 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.300 0.300 13.140 0.350 ;
      RECT 3.270 0.350 3.430 3.380 ;
      RECT 5.970 0.350 6.130 3.380 ;
      RECT 8.470 0.350 8.630 1.800 ;
      RECT 10.070 0.350 10.230 1.800 ;
      RECT 9.300 1.300 9.460 2.790 ;
      RECT 10.900 1.300 11.060 3.630 ;
      RECT 4.100 2.620 4.260 3.630 ;
      RECT 6.800 2.620 6.960 2.790 ;
      RECT 1.290 2.790 1.590 3.090 ;
      RECT 6.730 2.790 7.030 3.090 ;
      RECT 9.230 2.790 9.530 3.090 ;
      RECT 10.415 2.790 10.715 3.090 ;
      RECT 1.360 3.090 1.520 4.420 ;
      RECT 6.800 3.090 6.960 6.090 ;
      RECT 9.300 3.090 9.460 6.520 ;
      RECT 4.030 3.630 4.330 3.930 ;
      RECT 8.815 3.630 9.115 3.930 ;
      RECT 10.830 3.630 11.130 3.930 ;
      RECT 4.100 3.930 4.260 6.090 ;
      RECT 10.900 3.930 11.060 6.520 ;
      RECT 3.635 4.325 3.895 4.675 ;
      RECT 6.335 4.325 6.595 4.675 ;
      RECT 1.360 4.420 3.635 4.580 ;
      RECT 3.270 5.020 3.430 7.860 ;
      RECT 4.930 5.020 5.090 7.860 ;
      RECT 5.970 5.020 6.130 7.860 ;
      RECT 7.630 5.020 7.790 7.860 ;
      RECT 8.470 5.020 8.630 7.860 ;
      RECT 10.070 5.020 10.230 7.860 ;
      RECT 0.300 7.860 13.140 8.100 ;
    LAYER Metal2 ;
      RECT 1.250 2.750 1.630 3.130 ;
      RECT 6.690 2.750 7.070 3.130 ;
      RECT 9.190 2.750 9.570 3.130 ;
      RECT 10.375 2.750 10.755 3.130 ;
      RECT 3.990 3.590 4.370 3.970 ;
      RECT 8.775 3.590 9.155 3.970 ;
      RECT 10.790 3.590 11.170 3.970 ;
      RECT 2.295 3.635 2.505 3.925 ;
      RECT 2.300 3.925 2.500 5.500 ;
      RECT 6.360 4.355 6.570 4.645 ;
      RECT 6.365 4.645 6.565 5.700 ;
      RECT 2.300 5.500 6.365 5.700 ;
    LAYER Metal3 ;
      RECT 1.295 2.795 1.585 2.840 ;
      RECT 6.735 2.795 7.025 2.840 ;
      RECT 9.235 2.795 9.525 2.840 ;
      RECT 10.420 2.795 10.710 2.840 ;
      RECT 1.295 3.040 1.585 3.085 ;
      RECT 6.735 3.040 7.025 3.085 ;
      RECT 9.235 3.040 9.525 3.085 ;
      RECT 10.420 3.040 10.710 3.085 ;
      RECT 2.295 3.635 2.505 3.680 ;
      RECT 4.035 3.635 4.325 3.680 ;
      RECT 8.820 3.635 9.110 3.680 ;
      RECT 10.835 3.635 11.125 3.680 ;
      RECT 2.295 3.880 2.505 3.925 ;
      RECT 4.035 3.880 4.325 3.925 ;
      RECT 8.820 3.880 9.110 3.925 ;
      RECT 10.835 3.880 11.125 3.925 ;
  END
END sds_data_delay

MACRO sds_deskew_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sds_deskew_latch 0 0 ;
  SIZE 13.440 BY 8.400 ;
  SYMMETRY X Y ;
  SITE sds_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.285 2.840 4.245 3.040 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.635 3.260 2.595 3.460 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.170 2.840 12.130 3.040 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.100 13.440 8.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 13.440 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.300 0.300 13.140 0.350 ;
      RECT 1.620 0.350 1.780 3.380 ;
      RECT 3.270 0.350 3.430 3.380 ;
      RECT 6.590 0.350 6.750 3.380 ;
      RECT 8.500 0.350 8.660 3.380 ;
      RECT 12.400 0.350 12.560 3.380 ;
      RECT 8.035 2.125 8.295 2.475 ;
      RECT 2.425 2.255 2.635 2.545 ;
      RECT 2.450 2.545 2.610 4.620 ;
      RECT 4.100 2.780 4.260 3.380 ;
      RECT 5.760 2.780 5.920 3.380 ;
      RECT 7.670 2.780 7.830 5.320 ;
      RECT 11.570 2.780 11.730 6.220 ;
      RECT 3.615 2.790 3.915 3.700 ;
      RECT 11.500 2.790 11.570 3.090 ;
      RECT 11.730 2.790 11.800 3.090 ;
      RECT 7.645 2.795 7.670 3.085 ;
      RECT 7.830 2.795 7.855 3.085 ;
      RECT 4.930 2.880 5.090 5.355 ;
      RECT 0.790 3.080 0.950 4.055 ;
      RECT 1.965 3.210 2.265 3.700 ;
      RECT 4.465 3.525 4.725 3.875 ;
      RECT 5.295 3.525 5.555 3.875 ;
      RECT 6.125 3.525 6.385 3.875 ;
      RECT 1.985 3.700 2.245 3.875 ;
      RECT 3.635 3.700 3.895 3.875 ;
      RECT 0.765 4.055 0.975 4.345 ;
      RECT 1.155 4.075 1.415 4.170 ;
      RECT 8.035 4.075 8.295 4.425 ;
      RECT 11.935 4.075 12.195 4.425 ;
      RECT 1.155 4.170 2.450 4.330 ;
      RECT 1.155 4.330 1.415 4.425 ;
      RECT 0.790 4.345 0.950 5.620 ;
      RECT 4.465 4.525 4.725 4.875 ;
      RECT 5.295 4.525 5.555 4.875 ;
      RECT 2.450 4.620 4.465 4.780 ;
      RECT 2.450 4.780 2.610 5.620 ;
      RECT 1.620 5.020 1.780 7.860 ;
      RECT 3.270 5.020 3.430 7.860 ;
      RECT 4.100 5.020 4.260 6.020 ;
      RECT 5.760 5.020 5.920 6.020 ;
      RECT 6.590 5.020 6.750 7.860 ;
      RECT 8.500 5.020 8.660 7.860 ;
      RECT 12.400 5.020 12.560 7.860 ;
      RECT 4.905 5.355 5.115 5.645 ;
      RECT 4.930 5.645 5.090 6.020 ;
      RECT 0.300 7.860 13.140 8.100 ;
    LAYER Metal2 ;
      RECT 8.060 0.895 12.595 1.105 ;
      RECT 12.595 0.895 12.805 4.145 ;
      RECT 8.060 1.105 8.270 2.445 ;
      RECT 2.425 2.255 2.635 2.505 ;
      RECT 2.635 2.295 5.320 2.505 ;
      RECT 5.320 2.295 5.530 3.845 ;
      RECT 2.425 2.505 2.635 2.545 ;
      RECT 3.575 2.750 3.955 3.130 ;
      RECT 11.460 2.750 11.840 3.130 ;
      RECT 7.645 2.795 7.855 3.085 ;
      RECT 6.150 2.835 7.645 3.045 ;
      RECT 6.150 3.045 6.360 3.845 ;
      RECT 1.925 3.170 2.305 3.550 ;
      RECT 4.490 3.555 4.700 4.095 ;
      RECT 0.765 4.055 0.975 4.095 ;
      RECT 0.765 4.095 5.320 4.305 ;
      RECT 5.320 4.095 5.530 4.845 ;
      RECT 8.060 4.105 8.270 5.605 ;
      RECT 11.960 4.105 12.170 4.145 ;
      RECT 11.960 4.145 12.170 4.395 ;
      RECT 12.170 4.145 12.805 4.355 ;
      RECT 0.765 4.305 0.975 4.345 ;
      RECT 4.905 5.355 5.115 5.395 ;
      RECT 4.905 5.395 5.115 5.645 ;
      RECT 5.115 5.395 8.060 5.605 ;
    LAYER Metal3 ;
      RECT 3.620 2.795 3.910 2.840 ;
      RECT 11.505 2.795 11.795 2.840 ;
      RECT 3.620 3.040 3.910 3.085 ;
      RECT 11.505 3.040 11.795 3.085 ;
      RECT 1.970 3.215 2.260 3.260 ;
      RECT 1.970 3.460 2.260 3.505 ;
  END
END sds_deskew_latch

MACRO sds_sample_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sds_sample_latch 0 0 ;
  SIZE 13.440 BY 8.400 ;
  SYMMETRY X Y ;
  SITE sds_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.385 2.840 7.345 3.040 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.535 3.680 6.495 3.880 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.805 3.260 1.765 3.460 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.430 2.840 11.390 3.040 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.100 13.440 8.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 13.440 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.300 0.300 13.140 0.350 ;
      RECT 1.620 0.350 1.780 3.380 ;
      RECT 3.860 0.350 4.020 1.200 ;
      RECT 9.420 0.350 9.580 3.380 ;
      RECT 11.660 0.350 11.820 3.380 ;
      RECT 2.960 1.200 8.240 1.500 ;
      RECT 3.860 1.500 4.020 3.380 ;
      RECT 5.400 1.680 5.800 2.150 ;
      RECT 5.520 2.150 5.680 4.170 ;
      RECT 4.625 2.345 4.915 2.555 ;
      RECT 7.945 2.345 8.235 2.555 ;
      RECT 3.030 2.380 3.190 3.005 ;
      RECT 6.350 2.380 6.510 3.005 ;
      RECT 7.180 2.380 7.340 4.595 ;
      RECT 4.690 2.555 4.850 3.380 ;
      RECT 8.010 2.555 8.170 3.380 ;
      RECT 10.830 2.780 10.990 6.220 ;
      RECT 12.490 2.780 12.650 6.220 ;
      RECT 10.760 2.790 10.830 3.090 ;
      RECT 10.990 2.790 11.060 3.090 ;
      RECT 3.005 3.005 3.215 3.295 ;
      RECT 6.325 3.005 6.535 3.295 ;
      RECT 0.790 3.080 0.950 3.805 ;
      RECT 2.450 3.080 2.610 4.620 ;
      RECT 8.590 3.080 8.750 7.105 ;
      RECT 10.250 3.080 10.410 6.605 ;
      RECT 1.135 3.210 1.435 3.700 ;
      RECT 3.030 3.295 3.190 3.380 ;
      RECT 6.350 3.295 6.510 3.380 ;
      RECT 3.395 3.525 3.655 3.780 ;
      RECT 4.225 3.525 4.485 3.875 ;
      RECT 5.885 3.605 6.145 3.675 ;
      RECT 6.715 3.605 6.975 3.955 ;
      RECT 3.655 3.620 4.020 3.780 ;
      RECT 5.870 3.675 6.160 3.885 ;
      RECT 1.155 3.700 1.415 3.875 ;
      RECT 7.545 3.775 7.805 3.845 ;
      RECT 9.785 3.775 10.045 3.845 ;
      RECT 3.395 3.780 3.655 3.875 ;
      RECT 3.860 3.780 4.020 4.620 ;
      RECT 0.765 3.805 0.975 4.170 ;
      RECT 7.530 3.845 7.820 4.055 ;
      RECT 9.770 3.845 10.060 4.055 ;
      RECT 5.885 3.885 6.145 3.955 ;
      RECT 7.545 4.055 7.805 4.125 ;
      RECT 9.785 4.055 10.045 4.125 ;
      RECT 1.985 4.075 2.245 4.425 ;
      RECT 5.055 4.075 5.315 4.145 ;
      RECT 5.040 4.145 5.330 4.355 ;
      RECT 6.685 4.145 6.975 4.355 ;
      RECT 0.765 4.170 1.985 4.330 ;
      RECT 5.520 4.170 6.685 4.330 ;
      RECT 8.955 4.275 9.215 4.345 ;
      RECT 0.790 4.330 0.950 5.620 ;
      RECT 5.520 4.330 5.680 4.595 ;
      RECT 8.940 4.345 9.230 4.555 ;
      RECT 5.055 4.355 5.315 4.425 ;
      RECT 3.395 4.525 3.655 4.875 ;
      RECT 4.225 4.525 4.485 4.875 ;
      RECT 11.195 4.525 11.455 4.875 ;
      RECT 12.025 4.525 12.285 4.875 ;
      RECT 8.955 4.555 9.215 4.625 ;
      RECT 5.455 4.595 5.745 4.805 ;
      RECT 7.115 4.595 7.405 4.805 ;
      RECT 2.450 4.620 3.395 4.780 ;
      RECT 3.860 4.620 4.225 4.780 ;
      RECT 2.450 4.780 2.610 5.620 ;
      RECT 5.520 4.805 5.680 7.020 ;
      RECT 7.180 4.805 7.340 7.020 ;
      RECT 1.620 5.020 1.780 7.860 ;
      RECT 3.030 5.020 3.190 6.295 ;
      RECT 3.860 5.020 4.020 7.860 ;
      RECT 4.690 5.020 4.850 6.745 ;
      RECT 6.350 5.020 6.510 6.295 ;
      RECT 8.010 5.020 8.170 6.745 ;
      RECT 9.420 5.020 9.580 7.860 ;
      RECT 11.660 5.020 11.820 7.860 ;
      RECT 2.965 6.295 3.255 6.505 ;
      RECT 6.285 6.295 6.575 6.505 ;
      RECT 3.030 6.505 3.190 7.020 ;
      RECT 6.350 6.505 6.510 7.020 ;
      RECT 10.225 6.605 10.435 6.895 ;
      RECT 4.625 6.745 4.915 6.955 ;
      RECT 7.945 6.745 8.235 6.955 ;
      RECT 4.690 6.955 4.850 7.020 ;
      RECT 8.010 6.955 8.170 7.020 ;
      RECT 8.565 7.105 8.775 7.395 ;
      RECT 0.300 7.860 13.140 8.100 ;
    LAYER Metal2 ;
      RECT 4.625 2.345 8.235 2.555 ;
      RECT 10.720 2.750 11.100 3.130 ;
      RECT 6.760 2.795 6.970 3.925 ;
      RECT 3.005 3.005 3.215 3.045 ;
      RECT 6.325 3.005 6.535 3.295 ;
      RECT 3.005 3.045 6.325 3.255 ;
      RECT 1.095 3.170 1.475 3.550 ;
      RECT 3.005 3.255 3.215 3.295 ;
      RECT 3.420 3.555 3.630 4.055 ;
      RECT 4.250 3.555 4.460 4.555 ;
      RECT 5.665 3.675 6.365 3.885 ;
      RECT 0.765 3.805 0.975 3.845 ;
      RECT 0.765 3.845 0.975 4.095 ;
      RECT 0.975 3.845 3.420 4.055 ;
      RECT 7.195 3.845 7.405 4.355 ;
      RECT 7.405 3.845 10.685 4.055 ;
      RECT 5.040 4.145 6.195 4.355 ;
      RECT 6.195 4.145 6.405 4.595 ;
      RECT 6.685 4.145 7.195 4.355 ;
      RECT 3.420 4.345 3.630 4.845 ;
      RECT 3.630 4.345 4.250 4.555 ;
      RECT 7.625 4.345 7.835 4.805 ;
      RECT 7.835 4.345 10.685 4.555 ;
      RECT 11.220 4.555 11.430 6.645 ;
      RECT 12.050 4.555 12.260 7.355 ;
      RECT 4.670 4.595 5.745 4.805 ;
      RECT 6.195 4.595 7.625 4.805 ;
      RECT 2.965 6.295 6.575 6.505 ;
      RECT 10.225 6.605 10.435 6.645 ;
      RECT 10.225 6.645 10.435 6.895 ;
      RECT 10.435 6.645 11.430 6.855 ;
      RECT 4.625 6.745 8.235 6.955 ;
      RECT 8.565 7.105 8.775 7.145 ;
      RECT 8.565 7.145 8.775 7.395 ;
      RECT 8.775 7.145 12.050 7.355 ;
    LAYER Metal3 ;
      RECT 6.760 2.795 6.970 2.840 ;
      RECT 10.765 2.795 11.055 2.840 ;
      RECT 6.760 3.040 6.970 3.085 ;
      RECT 10.765 3.040 11.055 3.085 ;
      RECT 1.140 3.215 1.430 3.260 ;
      RECT 1.140 3.460 1.430 3.505 ;
      RECT 5.870 3.675 6.160 3.680 ;
      RECT 5.870 3.880 6.160 3.885 ;
  END
END sds_sample_latch

MACRO sds_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sds_tap 0 0 ;
  SIZE 1.920 BY 8.400 ;
  SYMMETRY X Y ;
  SITE sds_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.100 1.920 8.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 1.920 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.300 0.300 1.620 0.350 ;
      RECT 0.390 0.350 0.550 3.380 ;
      RECT 1.370 0.350 1.530 3.380 ;
      RECT 0.830 3.725 1.090 4.075 ;
      RECT 0.880 4.075 1.040 7.860 ;
      RECT 0.300 7.860 1.620 8.100 ;
  END
END sds_tap

END LIBRARY
