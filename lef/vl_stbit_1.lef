# vl_stbit_1: written by Magic lef write from cells/vl_stbit_1/vl_stbit_1.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vl_stbit_1
  CLASS CORE ;
  FOREIGN vl_stbit_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvCoreSite ;
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.891000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 3.215 6.105 3.885 ;
        RECT 5.375 1.995 5.665 3.215 ;
    END
  END WL
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.336600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 1.815 6.015 1.895 ;
        RECT 5.415 1.115 6.105 1.815 ;
        RECT 5.855 0.945 6.015 1.115 ;
    END
  END BL
  PIN BL_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.336600 ;
    PORT
      LAYER Metal1 ;
        RECT 7.375 1.825 7.535 1.895 ;
        RECT 7.335 1.115 8.025 1.825 ;
        RECT 7.375 0.945 7.535 1.115 ;
    END
  END BL_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.013200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.490 6.795 2.695 6.955 ;
        RECT 0.490 3.505 0.650 6.795 ;
        RECT 2.535 4.660 2.695 6.795 ;
        RECT 0.135 2.795 0.650 3.505 ;
        RECT 0.490 0.700 0.650 2.795 ;
        RECT 2.535 1.405 2.695 1.895 ;
        RECT 2.535 1.115 2.745 1.405 ;
        RECT 2.535 0.700 2.695 1.115 ;
        RECT 0.490 0.540 2.695 0.700 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 2.975 7.095 4.330 7.340 ;
        RECT 9.060 7.095 12.215 7.340 ;
        RECT 3.365 4.660 3.525 7.095 ;
        RECT 9.865 4.660 10.025 7.095 ;
        RECT 0.855 0.945 1.015 4.180 ;
        RECT 11.545 0.945 11.705 4.180 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.375 1.355 6.610 ;
        RECT 11.205 2.375 11.365 6.610 ;
        RECT 3.365 0.465 3.525 1.895 ;
        RECT 9.865 0.465 10.025 1.895 ;
        RECT 2.975 0.220 4.330 0.465 ;
        RECT 9.060 0.220 12.215 0.465 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 4.610 6.955 4.770 6.985 ;
        RECT 8.620 6.955 8.780 6.985 ;
        RECT 4.610 6.795 6.445 6.955 ;
        RECT 4.610 6.725 4.770 6.795 ;
        RECT 1.610 4.110 1.770 4.550 ;
        RECT 2.025 4.460 2.185 6.610 ;
        RECT 4.195 4.460 4.355 6.610 ;
        RECT 2.025 4.300 4.355 4.460 ;
        RECT 5.025 4.980 5.185 6.610 ;
        RECT 6.285 6.240 6.445 6.795 ;
        RECT 6.625 6.795 8.780 6.955 ;
        RECT 6.625 6.420 6.785 6.795 ;
        RECT 8.620 6.725 8.780 6.795 ;
        RECT 8.205 6.240 8.365 6.610 ;
        RECT 6.285 6.080 8.365 6.240 ;
        RECT 6.285 5.160 6.445 6.080 ;
        RECT 6.625 4.980 6.785 5.900 ;
        RECT 5.025 4.820 6.785 4.980 ;
        RECT 5.025 4.110 5.185 4.820 ;
        RECT 1.610 3.950 5.185 4.110 ;
        RECT 5.025 2.585 5.185 3.950 ;
        RECT 1.610 2.425 5.185 2.585 ;
        RECT 1.610 2.005 1.770 2.425 ;
        RECT 2.025 2.075 4.355 2.235 ;
        RECT 2.025 0.945 2.185 2.075 ;
        RECT 4.195 0.945 4.355 2.075 ;
        RECT 5.025 0.945 5.185 2.425 ;
        RECT 4.610 0.700 4.770 0.835 ;
        RECT 6.285 0.700 6.445 4.640 ;
        RECT 4.610 0.540 6.445 0.700 ;
        RECT 6.625 0.700 6.785 4.820 ;
        RECT 8.205 4.110 8.365 6.080 ;
        RECT 9.035 4.460 9.195 6.610 ;
        RECT 10.375 4.460 10.535 6.610 ;
        RECT 9.035 4.300 10.535 4.460 ;
        RECT 10.790 4.110 10.950 4.550 ;
        RECT 8.205 3.950 10.950 4.110 ;
        RECT 8.205 2.585 8.365 3.950 ;
        RECT 8.205 2.425 10.950 2.585 ;
        RECT 8.205 0.945 8.365 2.425 ;
        RECT 9.035 2.075 10.535 2.235 ;
        RECT 9.035 0.945 9.195 2.075 ;
        RECT 10.375 0.945 10.535 2.075 ;
        RECT 10.790 2.005 10.950 2.425 ;
        RECT 8.620 0.700 8.780 0.835 ;
        RECT 6.625 0.540 8.780 0.700 ;
  END
END vl_stbit_1
END LIBRARY

