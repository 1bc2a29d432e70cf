# Written by splitdelay.lef from build/gds/sds_data_delay.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
