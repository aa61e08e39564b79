# vl_welatch_1: written by Magic lef write from cells/vl_welatch_1/vl_welatch_1.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vl_welatch_1
  CLASS CORE ;
  FOREIGN vl_welatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvCoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.341000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.720 3.505 11.880 4.550 ;
        RECT 11.655 3.215 12.345 3.505 ;
        RECT 11.720 2.005 11.880 3.215 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.682000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.060 2.870 10.220 4.550 ;
        RECT 13.060 3.505 13.220 4.550 ;
        RECT 13.060 3.215 13.785 3.505 ;
        RECT 10.890 2.005 11.050 3.130 ;
        RECT 13.060 2.005 13.220 3.215 ;
    END
  END WE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.013200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 6.795 2.605 6.955 ;
        RECT 0.400 5.605 0.560 6.795 ;
        RECT 0.135 4.895 0.825 5.605 ;
        RECT 0.400 0.700 0.560 4.895 ;
        RECT 2.445 4.660 2.605 6.795 ;
        RECT 2.445 0.700 2.605 1.895 ;
        RECT 0.400 0.540 2.605 0.700 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 14.400 7.780 ;
        RECT 2.885 7.095 4.240 7.340 ;
        RECT 7.985 7.095 10.610 7.340 ;
        RECT 13.085 7.095 14.145 7.340 ;
        RECT 3.275 4.660 3.435 7.095 ;
        RECT 7.985 5.900 8.145 7.095 ;
        RECT 0.765 0.945 0.925 4.180 ;
        RECT 6.305 0.945 6.465 4.180 ;
        RECT 12.135 3.920 12.295 6.610 ;
        RECT 13.475 4.660 13.635 7.095 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 2.375 1.265 6.610 ;
        RECT 6.645 2.375 6.805 5.380 ;
        RECT 3.275 0.465 3.435 1.895 ;
        RECT 7.985 0.465 8.145 1.895 ;
        RECT 12.135 0.945 12.295 2.635 ;
        RECT 13.475 0.465 13.635 1.895 ;
        RECT 2.885 0.220 4.240 0.465 ;
        RECT 7.985 0.220 9.780 0.465 ;
        RECT 13.085 0.220 14.145 0.465 ;
        RECT 0.000 -0.220 14.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 4.520 6.955 4.680 6.985 ;
        RECT 7.645 6.955 7.805 6.985 ;
        RECT 4.520 6.795 5.465 6.955 ;
        RECT 4.520 6.725 4.680 6.795 ;
        RECT 1.520 4.110 1.680 4.550 ;
        RECT 1.935 4.460 2.095 6.610 ;
        RECT 4.105 4.460 4.265 6.610 ;
        RECT 1.935 4.300 4.265 4.460 ;
        RECT 4.935 4.980 5.095 6.610 ;
        RECT 5.305 5.720 5.465 6.795 ;
        RECT 5.785 6.795 7.805 6.955 ;
        RECT 5.785 5.900 5.945 6.795 ;
        RECT 7.645 6.725 7.805 6.795 ;
        RECT 10.890 6.955 11.050 6.985 ;
        RECT 10.890 6.795 12.805 6.955 ;
        RECT 10.890 6.725 11.050 6.795 ;
        RECT 10.475 5.720 10.635 6.610 ;
        RECT 5.305 5.560 10.635 5.720 ;
        RECT 5.305 5.160 5.465 5.560 ;
        RECT 5.785 4.980 5.945 5.380 ;
        RECT 4.935 4.820 5.945 4.980 ;
        RECT 4.935 4.110 5.095 4.820 ;
        RECT 1.520 3.950 5.095 4.110 ;
        RECT 4.935 2.585 5.095 3.950 ;
        RECT 1.520 2.425 5.095 2.585 ;
        RECT 1.520 2.005 1.680 2.425 ;
        RECT 1.935 2.075 4.265 2.235 ;
        RECT 1.935 0.945 2.095 2.075 ;
        RECT 4.105 0.945 4.265 2.075 ;
        RECT 4.935 0.945 5.095 2.425 ;
        RECT 4.520 0.700 4.680 0.835 ;
        RECT 5.305 0.700 5.465 4.640 ;
        RECT 4.520 0.540 5.465 0.700 ;
        RECT 5.785 0.700 5.945 4.820 ;
        RECT 7.060 4.110 7.220 4.550 ;
        RECT 7.475 4.460 7.635 5.380 ;
        RECT 8.815 4.460 8.975 5.380 ;
        RECT 7.475 4.300 8.975 4.460 ;
        RECT 9.645 4.110 9.805 5.380 ;
        RECT 7.060 3.950 9.805 4.110 ;
        RECT 9.645 2.585 9.805 3.950 ;
        RECT 7.060 2.425 9.805 2.585 ;
        RECT 7.060 2.005 7.220 2.425 ;
        RECT 7.475 2.075 8.975 2.235 ;
        RECT 7.475 1.015 7.635 2.075 ;
        RECT 8.815 0.945 8.975 2.075 ;
        RECT 9.645 0.945 9.805 2.425 ;
        RECT 10.475 0.945 10.635 5.560 ;
        RECT 11.305 0.945 11.465 6.610 ;
        RECT 7.645 0.700 7.805 0.835 ;
        RECT 5.785 0.540 7.805 0.700 ;
        RECT 10.060 0.700 10.220 0.835 ;
        RECT 12.645 0.700 12.805 6.795 ;
        RECT 10.060 0.540 12.805 0.700 ;
  END
END vl_welatch_1
END LIBRARY

