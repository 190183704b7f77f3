VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE vultar_dh
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
END vultar_dh

MACRO vultar_binv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 18.240 BY 7.560 ;
  SITE vultar_dh ;
END vultar_binv_1

MACRO vultar_bxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 21.120 BY 7.560 ;
  SITE vultar_dh ;
END vultar_bxor2_1

END LIBRARY
