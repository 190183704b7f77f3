VERSION 5.7 ;
MACRO vultar_binv_1
  CLASS CORE ;
  SYMMETRY X Y ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.575 1.150 1.815 ;
    END
  END A
END vultar_binv_1
END LIBRARY
