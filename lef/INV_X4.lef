VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_X4
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    FOREIGN INV_X4 0.000 0.000 ;
    SIZE 2.880 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 2.200 2.065 4.165 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.335 0.970 0.625 4.430 ;
        RECT 0.335 4.430 2.545 4.720 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 2.880 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 2.880 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.290 0.300 1.590 0.445 ;
      RECT 0.330 0.965 2.550 1.265 ;
      RECT 1.290 1.665 1.590 1.965 ;
      RECT 0.810 2.195 2.070 2.495 ;
      RECT 0.810 3.870 2.070 4.170 ;
      RECT 0.330 4.425 0.630 4.725 ;
      RECT 2.250 4.425 2.550 4.725 ;
      RECT 1.290 6.295 1.590 6.595 ;
      RECT 1.290 7.115 1.590 7.260 ;
    LAYER Metal2 ;
      RECT 1.295 0.150 1.585 1.960 ;
      RECT 1.295 6.300 1.585 7.410 ;
    LAYER Via1 ;
      RECT 1.345 0.200 1.535 0.390 ;
      RECT 0.385 1.020 0.575 1.210 ;
      RECT 1.345 1.720 1.535 1.910 ;
      RECT 1.825 2.250 2.015 2.440 ;
      RECT 1.825 3.925 2.015 4.115 ;
      RECT 0.385 4.480 0.575 4.670 ;
      RECT 2.305 4.480 2.495 4.670 ;
      RECT 1.345 6.350 1.535 6.540 ;
      RECT 1.345 7.170 1.535 7.360 ;
  END
END INV_X4

END LIBRARY
