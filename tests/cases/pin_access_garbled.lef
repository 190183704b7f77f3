VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_boxed
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_boxed 0 0 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE vultar_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.000 1.600 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 2.300 0.900 2.500 ;
    END
  END B
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 5.000 0.900 5.200 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.660 1.940 0.820 ;
      RECT 0.260 1.390 1.940 1.550 ;
      RECT 0.260 0.820 0.420 1.390 ;
      RECT 1.780 0.820 1.940 1.390 ;
      RECT 0.260 1.960 1.240 2.120 ;
      RECT 0.260 2.680 1.240 2.840 ;
      RECT 0.260 2.120 0.420 2.680 ;
      RECT 1.080 2.120 1.240 2.680 ;
      RECT 0.260 4.660 1.240 4.820 ;
      RECT 0.260 5.380 1.240 5.540 ;
      RECT 0.260 4.820 0.420 5.380 ;
      RECT 1.080 4.820 1.240 5.380 ;
  END
END case_boxed

END LIBRARY
