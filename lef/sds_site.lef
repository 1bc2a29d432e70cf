# Written by splitdelay.lef from spec/sampler.toml; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sds_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 8.400 ;
END sds_site

END LIBRARY
