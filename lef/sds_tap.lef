# Written by splitdelay.lef from build/gds/sds_tap.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
