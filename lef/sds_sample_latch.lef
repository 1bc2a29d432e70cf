# Written by splitdelay.lef from build/gds/sds_sample_latch.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
