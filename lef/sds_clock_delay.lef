# Written by splitdelay.lef from build/gds/sds_clock_delay.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
