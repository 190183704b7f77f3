VERSION 5.7 ;
MACRO vultar_binv_1
  CLASS CORE ;
  SIZE 4.800 BY 7.560 ;
  LAYER Metal1 ;
    RECT 0.000 3.560 4.800 4.000 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.575 1.150 1.815 ;
    END
  END A
END vultar_binv_1
END LIBRARY
