# Written by splitdelay.lef from build/gds/sds_deskew_latch.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
