VERSION 5.8 ;

MACRO vultar_binv_1
  CLASS CORE ;
  SIZE 18.2.40 BY 7.560 ;
END vultar_binv_1

END LIBRARY
