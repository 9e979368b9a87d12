VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PREDRV
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    FOREIGN PREDRV 0.000 0.000 ;
    SIZE 10.560 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 3.875 2.735 4.165 ;
        RECT 2.735 3.875 3.025 4.540 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 2.200 2.065 3.310 ;
        RECT 2.065 3.020 3.505 3.310 ;
    END
  END EN
  PIN PG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.175 2.840 5.425 3.130 ;
        RECT 4.175 3.130 4.465 5.070 ;
        RECT 2.255 5.070 6.385 5.360 ;
    END
  END PG
  PIN NG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.970 9.745 1.260 ;
        RECT 9.455 1.260 9.745 5.890 ;
        RECT 7.055 5.890 9.745 6.180 ;
    END
  END NG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 10.560 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 10.560 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.290 0.300 1.590 1.265 ;
      RECT 3.210 0.300 3.510 1.265 ;
      RECT 2.250 0.965 2.550 1.265 ;
      RECT 0.330 1.665 0.630 1.965 ;
      RECT 0.810 2.195 2.070 2.495 ;
      RECT 2.730 2.195 3.030 2.495 ;
      RECT 0.810 2.495 1.110 4.170 ;
      RECT 5.130 2.835 5.430 3.135 ;
      RECT 3.210 3.015 3.690 3.315 ;
      RECT 3.690 3.015 3.990 3.690 ;
      RECT 1.770 3.390 2.070 4.170 ;
      RECT 4.650 3.390 4.950 4.545 ;
      RECT 2.730 3.870 3.030 4.170 ;
      RECT 4.950 3.870 5.430 4.170 ;
      RECT 5.610 3.870 5.910 4.170 ;
      RECT 7.530 3.870 7.830 4.170 ;
      RECT 8.490 3.870 9.750 4.170 ;
      RECT 2.730 4.170 3.195 4.245 ;
      RECT 2.730 4.245 4.650 4.545 ;
      RECT 8.010 4.425 8.310 4.725 ;
      RECT 8.490 4.425 10.230 4.725 ;
      RECT 0.330 4.595 0.630 4.895 ;
      RECT 2.250 5.065 2.550 5.365 ;
      RECT 4.170 5.065 4.470 5.365 ;
      RECT 6.090 5.065 6.390 5.365 ;
      RECT 7.050 5.885 7.350 6.185 ;
      RECT 1.290 6.295 1.590 7.260 ;
      RECT 3.210 6.295 3.510 6.595 ;
      RECT 5.130 6.295 5.430 7.260 ;
      RECT 8.970 6.295 9.270 7.260 ;
      RECT 3.210 7.115 3.510 7.260 ;
    LAYER Metal2 ;
      RECT 1.295 0.560 1.585 1.260 ;
      RECT 0.335 1.670 2.735 1.960 ;
      RECT 2.735 1.670 3.025 2.490 ;
      RECT 0.335 1.960 0.625 4.890 ;
      RECT 3.025 2.200 8.495 2.490 ;
      RECT 8.495 2.200 8.785 4.165 ;
      RECT 5.135 3.875 7.825 4.165 ;
      RECT 8.015 4.430 8.785 4.720 ;
      RECT 1.295 6.300 1.585 7.000 ;
      RECT 3.215 6.300 3.505 7.410 ;
      RECT 5.135 6.300 5.425 7.000 ;
    LAYER Via1 ;
      RECT 1.345 0.610 1.535 0.800 ;
      RECT 1.345 1.020 1.535 1.210 ;
      RECT 2.305 1.020 2.495 1.210 ;
      RECT 0.385 1.720 0.575 1.910 ;
      RECT 1.825 2.250 2.015 2.440 ;
      RECT 2.785 2.250 2.975 2.440 ;
      RECT 5.185 2.890 5.375 3.080 ;
      RECT 3.265 3.070 3.455 3.260 ;
      RECT 1.825 3.925 2.015 4.115 ;
      RECT 2.785 3.925 2.975 4.115 ;
      RECT 5.185 3.925 5.375 4.115 ;
      RECT 5.665 3.925 5.855 4.115 ;
      RECT 7.585 3.925 7.775 4.115 ;
      RECT 8.545 3.925 8.735 4.115 ;
      RECT 8.065 4.480 8.255 4.670 ;
      RECT 8.545 4.480 8.735 4.670 ;
      RECT 0.385 4.650 0.575 4.840 ;
      RECT 2.305 5.120 2.495 5.310 ;
      RECT 4.225 5.120 4.415 5.310 ;
      RECT 6.145 5.120 6.335 5.310 ;
      RECT 7.105 5.940 7.295 6.130 ;
      RECT 1.345 6.350 1.535 6.540 ;
      RECT 3.265 6.350 3.455 6.540 ;
      RECT 5.185 6.350 5.375 6.540 ;
      RECT 1.345 6.760 1.535 6.950 ;
      RECT 5.185 6.760 5.375 6.950 ;
      RECT 3.265 7.170 3.455 7.360 ;
  END
END PREDRV

END LIBRARY
