VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PREDRV
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    FOREIGN PREDRV 0.000 0.000 ;
    SIZE 37.440 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 3.920 27.985 4.120 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.815 3.440 18.385 3.640 ;
    END
  END EN
  PIN PG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.295 5.525 35.665 5.725 ;
    END
  END PG
  PIN NG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.935 1.835 30.865 2.035 ;
    END
  END NG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 37.440 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 37.440 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.300 0.625 2.900 ;
      RECT 3.215 0.300 3.505 2.900 ;
      RECT 10.895 0.300 11.185 1.670 ;
      RECT 11.855 0.300 12.145 2.900 ;
      RECT 13.775 0.300 14.065 2.900 ;
      RECT 15.695 0.300 15.985 2.900 ;
      RECT 17.615 0.300 17.905 2.900 ;
      RECT 21.455 0.300 21.745 1.260 ;
      RECT 23.375 0.300 23.665 1.260 ;
      RECT 30.095 0.300 30.385 2.900 ;
      RECT 32.975 0.300 33.265 1.260 ;
      RECT 36.815 0.300 37.105 2.080 ;
      RECT 2.255 0.970 2.545 2.900 ;
      RECT 6.095 0.970 6.385 6.590 ;
      RECT 7.055 0.970 7.345 2.900 ;
      RECT 9.935 0.970 10.225 6.590 ;
      RECT 12.815 0.970 13.105 2.900 ;
      RECT 14.735 0.970 15.025 2.900 ;
      RECT 16.655 0.970 16.945 6.590 ;
      RECT 20.495 0.970 20.785 6.590 ;
      RECT 22.415 0.970 22.705 3.685 ;
      RECT 29.135 0.970 29.425 2.900 ;
      RECT 31.055 0.970 31.345 6.590 ;
      RECT 32.015 0.970 32.305 6.590 ;
      RECT 33.935 0.970 34.225 6.590 ;
      RECT 5.615 1.380 5.905 3.685 ;
      RECT 6.575 1.380 6.865 3.685 ;
      RECT 20.015 1.380 20.305 3.685 ;
      RECT 26.255 1.790 26.545 6.590 ;
      RECT 30.575 1.790 30.865 3.685 ;
      RECT 7.535 2.610 7.825 4.165 ;
      RECT 12.335 2.610 12.625 3.685 ;
      RECT 22.895 2.610 23.185 3.685 ;
      RECT 23.855 2.610 24.145 4.165 ;
      RECT 28.655 2.610 28.945 4.165 ;
      RECT 35.375 2.610 35.665 5.770 ;
      RECT 0.815 3.395 1.105 3.710 ;
      RECT 1.775 3.395 2.065 4.165 ;
      RECT 3.695 3.395 3.985 3.710 ;
      RECT 4.655 3.395 4.945 4.165 ;
      RECT 10.415 3.395 10.705 6.180 ;
      RECT 13.295 3.395 13.585 4.165 ;
      RECT 14.255 3.395 14.545 4.165 ;
      RECT 15.215 3.395 15.505 4.165 ;
      RECT 17.135 3.395 17.425 3.710 ;
      RECT 18.095 3.395 18.385 3.710 ;
      RECT 19.055 3.395 19.345 4.165 ;
      RECT 21.935 3.395 22.225 4.165 ;
      RECT 29.615 3.395 29.905 3.710 ;
      RECT 32.495 3.395 32.785 6.180 ;
      RECT 34.415 3.395 34.705 5.770 ;
      RECT 36.335 3.395 36.625 4.950 ;
      RECT 2.735 3.875 3.025 4.190 ;
      RECT 8.495 3.875 8.785 4.190 ;
      RECT 9.455 3.875 9.745 6.180 ;
      RECT 11.375 3.875 11.665 4.190 ;
      RECT 24.815 3.875 25.105 4.190 ;
      RECT 25.775 3.875 26.065 6.180 ;
      RECT 26.735 3.875 27.025 6.180 ;
      RECT 27.695 3.875 27.985 4.190 ;
      RECT 0.335 4.660 0.625 7.260 ;
      RECT 1.295 4.660 1.585 6.590 ;
      RECT 2.255 4.660 2.545 7.260 ;
      RECT 3.215 4.660 3.505 6.590 ;
      RECT 4.175 4.660 4.465 7.260 ;
      RECT 5.135 4.660 5.425 6.590 ;
      RECT 7.055 4.660 7.345 7.260 ;
      RECT 12.815 4.660 13.105 7.260 ;
      RECT 13.775 4.660 14.065 6.590 ;
      RECT 14.735 4.660 15.025 7.260 ;
      RECT 15.695 4.660 15.985 6.590 ;
      RECT 17.615 4.660 17.905 7.260 ;
      RECT 18.575 4.660 18.865 6.590 ;
      RECT 21.455 4.660 21.745 6.590 ;
      RECT 23.375 4.660 23.665 7.260 ;
      RECT 29.135 4.660 29.425 7.260 ;
      RECT 32.975 4.660 33.265 6.590 ;
      RECT 34.895 4.660 35.185 7.260 ;
      RECT 35.855 4.660 36.145 7.260 ;
      RECT 36.815 4.660 37.105 6.590 ;
      RECT 19.535 6.300 19.825 7.260 ;
    LAYER Metal2 ;
      RECT 5.615 1.425 31.345 1.625 ;
      RECT 2.255 1.835 7.345 2.035 ;
      RECT 7.535 2.655 28.945 2.855 ;
      RECT 22.415 3.440 32.305 3.640 ;
      RECT 18.575 4.705 36.625 4.905 ;
      RECT 21.455 5.115 33.265 5.315 ;
      RECT 9.455 5.935 37.105 6.135 ;
    LAYER Via1 ;
      RECT 5.665 1.430 5.855 1.620 ;
      RECT 6.625 1.430 6.815 1.620 ;
      RECT 20.065 1.430 20.255 1.620 ;
      RECT 29.185 1.430 29.375 1.620 ;
      RECT 31.105 1.430 31.295 1.620 ;
      RECT 2.305 1.840 2.495 2.030 ;
      RECT 7.105 1.840 7.295 2.030 ;
      RECT 9.985 1.840 10.175 2.030 ;
      RECT 12.865 1.840 13.055 2.030 ;
      RECT 14.785 1.840 14.975 2.030 ;
      RECT 26.305 1.840 26.495 2.030 ;
      RECT 30.625 1.840 30.815 2.030 ;
      RECT 7.585 2.660 7.775 2.850 ;
      RECT 12.385 2.660 12.575 2.850 ;
      RECT 16.705 2.660 16.895 2.850 ;
      RECT 22.945 2.660 23.135 2.850 ;
      RECT 23.905 2.660 24.095 2.850 ;
      RECT 28.705 2.660 28.895 2.850 ;
      RECT 0.865 3.445 1.055 3.635 ;
      RECT 3.745 3.445 3.935 3.635 ;
      RECT 17.185 3.445 17.375 3.635 ;
      RECT 18.145 3.445 18.335 3.635 ;
      RECT 22.465 3.445 22.655 3.635 ;
      RECT 29.665 3.445 29.855 3.635 ;
      RECT 32.065 3.445 32.255 3.635 ;
      RECT 1.825 3.925 2.015 4.115 ;
      RECT 2.785 3.925 2.975 4.115 ;
      RECT 4.705 3.925 4.895 4.115 ;
      RECT 8.545 3.925 8.735 4.115 ;
      RECT 11.425 3.925 11.615 4.115 ;
      RECT 13.345 3.925 13.535 4.115 ;
      RECT 14.305 3.925 14.495 4.115 ;
      RECT 15.265 3.925 15.455 4.115 ;
      RECT 19.105 3.925 19.295 4.115 ;
      RECT 21.985 3.925 22.175 4.115 ;
      RECT 24.865 3.925 25.055 4.115 ;
      RECT 27.745 3.925 27.935 4.115 ;
      RECT 18.625 4.710 18.815 4.900 ;
      RECT 20.545 4.710 20.735 4.900 ;
      RECT 36.385 4.710 36.575 4.900 ;
      RECT 21.505 5.120 21.695 5.310 ;
      RECT 33.025 5.120 33.215 5.310 ;
      RECT 1.345 5.530 1.535 5.720 ;
      RECT 3.265 5.530 3.455 5.720 ;
      RECT 5.185 5.530 5.375 5.720 ;
      RECT 6.145 5.530 6.335 5.720 ;
      RECT 13.825 5.530 14.015 5.720 ;
      RECT 15.745 5.530 15.935 5.720 ;
      RECT 34.465 5.530 34.655 5.720 ;
      RECT 35.425 5.530 35.615 5.720 ;
      RECT 9.505 5.940 9.695 6.130 ;
      RECT 10.465 5.940 10.655 6.130 ;
      RECT 25.825 5.940 26.015 6.130 ;
      RECT 26.785 5.940 26.975 6.130 ;
      RECT 32.545 5.940 32.735 6.130 ;
      RECT 33.985 5.940 34.175 6.130 ;
      RECT 36.865 5.940 37.055 6.130 ;
  END
END PREDRV

END LIBRARY
