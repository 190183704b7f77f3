VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vultar_binv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vultar_binv_1 0 0 ;
  SIZE 18.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE vultar_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.575 1.150 1.815 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.170 4.000 ;
        RECT 0.940 2.080 1.100 3.560 ;
        RECT 0.940 4.000 1.100 5.480 ;
        RECT 4.815 4.000 5.170 4.565 ;
        RECT 4.815 4.565 6.665 4.805 ;
        RECT 6.310 3.560 10.970 4.000 ;
        RECT 6.310 4.000 6.665 4.565 ;
        RECT 12.110 3.560 18.240 4.000 ;
        RECT 16.680 2.080 16.840 3.560 ;
        RECT 17.335 4.000 17.495 4.800 ;
        RECT 17.560 2.080 17.720 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
        RECT 0.000 7.340 18.240 7.780 ;
        RECT 0.940 6.250 1.100 7.340 ;
        RECT 11.190 2.770 11.890 3.560 ;
        RECT 11.190 4.000 11.890 4.325 ;
        RECT 11.390 0.220 11.690 0.225 ;
        RECT 16.180 0.220 16.340 1.310 ;
        RECT 17.070 1.580 17.330 1.820 ;
        RECT 17.120 0.220 17.280 1.580 ;
        RECT 17.335 6.250 17.495 7.340 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 0.440 7.235 0.450 ;
        RECT 0.900 0.450 7.265 0.670 ;
        RECT 0.900 0.670 7.235 0.680 ;
        RECT 0.940 0.680 1.100 1.310 ;
        RECT 1.410 4.985 17.290 5.225 ;
        RECT 1.410 6.330 7.235 6.340 ;
        RECT 1.410 6.340 7.265 6.560 ;
        RECT 1.410 6.560 7.235 6.570 ;
        RECT 1.450 4.400 1.610 4.985 ;
        RECT 1.450 5.225 1.610 5.480 ;
        RECT 1.450 6.250 1.610 6.330 ;
        RECT 1.450 6.570 1.610 6.950 ;
        RECT 5.390 2.770 6.090 3.560 ;
        RECT 5.390 4.000 6.090 4.325 ;
        RECT 10.615 4.565 12.465 4.805 ;
        RECT 11.390 4.805 11.690 4.985 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.390 5.670 16.135 5.910 ;
      RECT 0.430 4.400 0.590 5.670 ;
      RECT 0.430 5.910 0.590 6.950 ;
      RECT 1.410 2.295 6.715 2.535 ;
      RECT 1.450 0.880 1.610 2.295 ;
      RECT 1.450 2.535 1.610 3.160 ;
      RECT 5.170 3.560 6.310 4.000 ;
      RECT 10.970 3.560 12.110 4.000 ;
      RECT 10.565 2.295 15.870 2.535 ;
      RECT 15.670 0.610 15.830 2.295 ;
      RECT 15.670 2.535 15.830 3.160 ;
      RECT 16.375 4.410 17.025 4.650 ;
      RECT 16.375 6.330 17.025 6.570 ;
      RECT 16.825 4.400 16.985 4.410 ;
      RECT 16.825 4.650 16.985 4.800 ;
      RECT 16.825 6.250 16.985 6.330 ;
      RECT 16.825 6.570 16.985 6.710 ;
    LAYER Metal2 ;
      RECT 4.815 2.770 7.315 4.325 ;
      RECT 6.915 0.410 7.315 2.770 ;
      RECT 6.915 4.325 7.315 6.600 ;
      RECT 9.975 3.560 10.375 4.565 ;
      RECT 9.975 4.565 13.105 4.965 ;
      RECT 10.615 2.770 12.465 4.325 ;
      RECT 11.240 0.015 11.840 2.770 ;
      RECT 12.705 3.560 13.105 4.565 ;
  END
    LAYER Metal1 ;
      RECT 13.000 1.000 14.000 1.240 ;
END vultar_binv_1

END LIBRARY
