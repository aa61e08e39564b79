# vl_inv_1: written by Magic lef write from cells/vl_inv_1/vl_inv_1.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vl_inv_1
  CLASS CORE ;
  FOREIGN vl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.350000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 2.310 0.825 2.730 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.505 1.305 6.480 ;
        RECT 0.615 3.215 1.305 3.505 ;
        RECT 1.055 0.620 1.305 3.215 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
        RECT 0.225 4.520 0.385 7.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.220 0.385 1.580 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END vl_inv_1
END LIBRARY

