VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vultar_pfd_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vultar_pfd_1 0 0 ;
  SIZE 16.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE vultar_dh ;
  PIN DN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3392 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.265 6.020 11.440 6.180 ;
    END
  END DN
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.200 5.680 5.210 5.840 ;
    END
  END FB
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.200 1.720 5.210 1.880 ;
    END
  END REF
  PIN UP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.265 1.380 11.930 1.540 ;
    END
  END UP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.000 2.300 3.000 2.460 ;
  END
END vultar_pfd_1

END LIBRARY
