VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PREDRV_X2
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    FOREIGN PREDRV_X2 0.000 0.000 ;
    SIZE 58.560 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.815 3.440 49.105 3.640 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 3.920 16.465 4.120 ;
    END
  END EN
  PIN PG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.335 1.835 56.785 2.035 ;
    END
  END PG
  PIN NG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 1.015 51.985 1.215 ;
    END
  END NG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 58.560 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 58.560 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.255 0.300 2.545 1.670 ;
      RECT 4.175 0.300 4.465 2.900 ;
      RECT 9.935 0.300 10.225 2.900 ;
      RECT 15.695 0.300 15.985 2.900 ;
      RECT 19.535 0.300 19.825 1.260 ;
      RECT 21.455 0.300 21.745 2.900 ;
      RECT 23.375 0.300 23.665 2.900 ;
      RECT 25.295 0.300 25.585 2.900 ;
      RECT 27.215 0.300 27.505 2.900 ;
      RECT 29.135 0.300 29.425 1.670 ;
      RECT 31.055 0.300 31.345 1.670 ;
      RECT 32.015 0.300 32.305 2.900 ;
      RECT 51.215 0.300 51.505 2.900 ;
      RECT 54.095 0.300 54.385 1.260 ;
      RECT 57.935 0.300 58.225 1.670 ;
      RECT 1.295 0.970 1.585 1.670 ;
      RECT 3.215 0.970 3.505 1.670 ;
      RECT 7.055 0.970 7.345 2.900 ;
      RECT 12.815 0.970 13.105 2.900 ;
      RECT 18.575 0.970 18.865 6.590 ;
      RECT 20.495 0.970 20.785 4.165 ;
      RECT 22.415 0.970 22.705 2.900 ;
      RECT 24.335 0.970 24.625 2.900 ;
      RECT 26.255 0.970 26.545 2.900 ;
      RECT 28.175 0.970 28.465 2.900 ;
      RECT 30.095 0.970 30.385 6.590 ;
      RECT 32.975 0.970 33.265 2.900 ;
      RECT 35.855 0.970 36.145 6.590 ;
      RECT 41.615 0.970 41.905 6.590 ;
      RECT 47.375 0.970 47.665 6.590 ;
      RECT 50.255 0.970 50.545 2.900 ;
      RECT 51.695 0.970 51.985 3.685 ;
      RECT 52.175 0.970 52.465 6.590 ;
      RECT 53.135 0.970 53.425 6.590 ;
      RECT 55.055 0.970 55.345 6.590 ;
      RECT 20.975 1.380 21.265 6.180 ;
      RECT 27.695 1.380 27.985 3.685 ;
      RECT 32.495 1.380 32.785 3.685 ;
      RECT 0.335 1.790 0.625 6.590 ;
      RECT 55.535 1.790 55.825 3.685 ;
      RECT 56.495 1.790 56.785 2.490 ;
      RECT 6.575 2.200 6.865 3.685 ;
      RECT 7.535 2.200 7.825 3.685 ;
      RECT 12.335 2.200 12.625 3.685 ;
      RECT 13.295 2.200 13.585 3.685 ;
      RECT 18.095 2.200 18.385 3.685 ;
      RECT 16.655 2.610 16.945 6.590 ;
      RECT 57.455 2.610 57.745 3.685 ;
      RECT 0.815 3.395 1.105 4.165 ;
      RECT 1.775 3.395 2.065 4.165 ;
      RECT 2.735 3.395 3.025 4.165 ;
      RECT 3.695 3.395 3.985 4.165 ;
      RECT 4.655 3.395 4.945 4.165 ;
      RECT 5.615 3.395 5.905 3.710 ;
      RECT 8.495 3.395 8.785 3.710 ;
      RECT 9.455 3.395 9.745 4.165 ;
      RECT 10.415 3.395 10.705 4.165 ;
      RECT 11.375 3.395 11.665 3.710 ;
      RECT 14.255 3.395 14.545 3.710 ;
      RECT 15.215 3.395 15.505 4.165 ;
      RECT 16.175 3.395 16.465 4.165 ;
      RECT 17.135 3.395 17.425 3.710 ;
      RECT 20.015 3.395 20.305 3.710 ;
      RECT 21.935 3.395 22.225 3.710 ;
      RECT 22.895 3.395 23.185 3.710 ;
      RECT 23.855 3.395 24.145 3.710 ;
      RECT 24.815 3.395 25.105 3.710 ;
      RECT 25.775 3.395 26.065 3.710 ;
      RECT 26.735 3.395 27.025 3.710 ;
      RECT 28.655 3.395 28.945 4.165 ;
      RECT 29.615 3.395 29.905 5.770 ;
      RECT 30.575 3.395 30.865 5.770 ;
      RECT 31.535 3.395 31.825 4.165 ;
      RECT 34.415 3.395 34.705 4.165 ;
      RECT 37.295 3.395 37.585 4.165 ;
      RECT 40.175 3.395 40.465 4.165 ;
      RECT 43.055 3.395 43.345 4.165 ;
      RECT 45.935 3.395 46.225 4.165 ;
      RECT 48.815 3.395 49.105 4.165 ;
      RECT 50.735 3.395 51.025 4.165 ;
      RECT 53.615 3.395 53.905 5.770 ;
      RECT 33.455 3.875 33.745 6.180 ;
      RECT 35.375 3.875 35.665 5.770 ;
      RECT 36.335 3.875 36.625 5.770 ;
      RECT 38.255 3.875 38.545 6.180 ;
      RECT 39.215 3.875 39.505 6.180 ;
      RECT 41.135 3.875 41.425 5.770 ;
      RECT 42.095 3.875 42.385 5.770 ;
      RECT 44.015 3.875 44.305 6.180 ;
      RECT 44.975 3.875 45.265 6.180 ;
      RECT 46.895 3.875 47.185 5.770 ;
      RECT 47.855 3.875 48.145 5.770 ;
      RECT 49.775 3.875 50.065 6.180 ;
      RECT 1.295 4.660 1.585 7.260 ;
      RECT 2.255 4.660 2.545 6.590 ;
      RECT 3.215 4.660 3.505 7.260 ;
      RECT 4.175 4.660 4.465 6.590 ;
      RECT 5.135 4.660 5.425 7.260 ;
      RECT 6.095 4.660 6.385 6.590 ;
      RECT 8.015 4.660 8.305 6.590 ;
      RECT 8.975 4.660 9.265 7.260 ;
      RECT 9.935 4.660 10.225 6.590 ;
      RECT 10.895 4.660 11.185 7.260 ;
      RECT 11.855 4.660 12.145 6.590 ;
      RECT 13.775 4.660 14.065 7.260 ;
      RECT 14.735 4.660 15.025 6.590 ;
      RECT 15.695 4.660 15.985 7.260 ;
      RECT 19.535 4.660 19.825 6.590 ;
      RECT 21.455 4.660 21.745 7.260 ;
      RECT 22.415 4.660 22.705 6.590 ;
      RECT 23.375 4.660 23.665 7.260 ;
      RECT 24.335 4.660 24.625 6.590 ;
      RECT 25.295 4.660 25.585 7.260 ;
      RECT 26.255 4.660 26.545 6.590 ;
      RECT 27.215 4.660 27.505 7.260 ;
      RECT 32.975 4.660 33.265 7.260 ;
      RECT 38.735 4.660 39.025 7.260 ;
      RECT 44.495 4.660 44.785 7.260 ;
      RECT 50.255 4.660 50.545 7.260 ;
      RECT 54.095 4.660 54.385 6.590 ;
      RECT 56.015 4.660 56.305 7.260 ;
      RECT 56.975 4.660 57.265 7.260 ;
      RECT 57.935 4.660 58.225 6.590 ;
      RECT 7.055 5.890 7.345 7.260 ;
      RECT 17.615 6.300 17.905 7.260 ;
    LAYER Metal2 ;
      RECT 1.295 1.425 32.785 1.625 ;
      RECT 6.575 2.245 52.465 2.445 ;
      RECT 16.655 2.655 57.745 2.855 ;
      RECT 20.495 3.920 53.425 4.120 ;
      RECT 19.535 5.115 54.385 5.315 ;
      RECT 0.335 5.525 26.545 5.725 ;
      RECT 29.615 5.525 58.225 5.725 ;
      RECT 2.255 5.935 50.065 6.135 ;
    LAYER Via1 ;
      RECT 22.465 1.020 22.655 1.210 ;
      RECT 24.385 1.020 24.575 1.210 ;
      RECT 26.305 1.020 26.495 1.210 ;
      RECT 28.225 1.020 28.415 1.210 ;
      RECT 30.145 1.020 30.335 1.210 ;
      RECT 33.025 1.020 33.215 1.210 ;
      RECT 35.905 1.020 36.095 1.210 ;
      RECT 41.665 1.020 41.855 1.210 ;
      RECT 47.425 1.020 47.615 1.210 ;
      RECT 51.745 1.020 51.935 1.210 ;
      RECT 1.345 1.430 1.535 1.620 ;
      RECT 3.265 1.430 3.455 1.620 ;
      RECT 21.025 1.430 21.215 1.620 ;
      RECT 27.745 1.430 27.935 1.620 ;
      RECT 32.545 1.430 32.735 1.620 ;
      RECT 0.385 1.840 0.575 2.030 ;
      RECT 7.105 1.840 7.295 2.030 ;
      RECT 12.865 1.840 13.055 2.030 ;
      RECT 55.585 1.840 55.775 2.030 ;
      RECT 56.545 1.840 56.735 2.030 ;
      RECT 6.625 2.250 6.815 2.440 ;
      RECT 7.585 2.250 7.775 2.440 ;
      RECT 12.385 2.250 12.575 2.440 ;
      RECT 13.345 2.250 13.535 2.440 ;
      RECT 18.145 2.250 18.335 2.440 ;
      RECT 50.305 2.250 50.495 2.440 ;
      RECT 52.225 2.250 52.415 2.440 ;
      RECT 16.705 2.660 16.895 2.850 ;
      RECT 18.625 2.660 18.815 2.850 ;
      RECT 57.505 2.660 57.695 2.850 ;
      RECT 0.865 3.445 1.055 3.635 ;
      RECT 3.745 3.445 3.935 3.635 ;
      RECT 5.665 3.445 5.855 3.635 ;
      RECT 8.545 3.445 8.735 3.635 ;
      RECT 11.425 3.445 11.615 3.635 ;
      RECT 14.305 3.445 14.495 3.635 ;
      RECT 17.185 3.445 17.375 3.635 ;
      RECT 20.065 3.445 20.255 3.635 ;
      RECT 21.985 3.445 22.175 3.635 ;
      RECT 22.945 3.445 23.135 3.635 ;
      RECT 23.905 3.445 24.095 3.635 ;
      RECT 24.865 3.445 25.055 3.635 ;
      RECT 25.825 3.445 26.015 3.635 ;
      RECT 26.785 3.445 26.975 3.635 ;
      RECT 28.705 3.445 28.895 3.635 ;
      RECT 31.585 3.445 31.775 3.635 ;
      RECT 34.465 3.445 34.655 3.635 ;
      RECT 37.345 3.445 37.535 3.635 ;
      RECT 40.225 3.445 40.415 3.635 ;
      RECT 43.105 3.445 43.295 3.635 ;
      RECT 45.985 3.445 46.175 3.635 ;
      RECT 48.865 3.445 49.055 3.635 ;
      RECT 1.825 3.925 2.015 4.115 ;
      RECT 2.785 3.925 2.975 4.115 ;
      RECT 4.705 3.925 4.895 4.115 ;
      RECT 9.505 3.925 9.695 4.115 ;
      RECT 10.465 3.925 10.655 4.115 ;
      RECT 15.265 3.925 15.455 4.115 ;
      RECT 16.225 3.925 16.415 4.115 ;
      RECT 20.545 3.925 20.735 4.115 ;
      RECT 50.785 3.925 50.975 4.115 ;
      RECT 53.185 3.925 53.375 4.115 ;
      RECT 19.585 5.120 19.775 5.310 ;
      RECT 54.145 5.120 54.335 5.310 ;
      RECT 0.385 5.530 0.575 5.720 ;
      RECT 4.225 5.530 4.415 5.720 ;
      RECT 6.145 5.530 6.335 5.720 ;
      RECT 8.065 5.530 8.255 5.720 ;
      RECT 9.985 5.530 10.175 5.720 ;
      RECT 11.905 5.530 12.095 5.720 ;
      RECT 14.785 5.530 14.975 5.720 ;
      RECT 22.465 5.530 22.655 5.720 ;
      RECT 24.385 5.530 24.575 5.720 ;
      RECT 26.305 5.530 26.495 5.720 ;
      RECT 29.665 5.530 29.855 5.720 ;
      RECT 30.625 5.530 30.815 5.720 ;
      RECT 35.425 5.530 35.615 5.720 ;
      RECT 36.385 5.530 36.575 5.720 ;
      RECT 41.185 5.530 41.375 5.720 ;
      RECT 42.145 5.530 42.335 5.720 ;
      RECT 46.945 5.530 47.135 5.720 ;
      RECT 47.905 5.530 48.095 5.720 ;
      RECT 53.665 5.530 53.855 5.720 ;
      RECT 55.105 5.530 55.295 5.720 ;
      RECT 57.985 5.530 58.175 5.720 ;
      RECT 2.305 5.940 2.495 6.130 ;
      RECT 21.025 5.940 21.215 6.130 ;
      RECT 33.505 5.940 33.695 6.130 ;
      RECT 38.305 5.940 38.495 6.130 ;
      RECT 39.265 5.940 39.455 6.130 ;
      RECT 44.065 5.940 44.255 6.130 ;
      RECT 45.025 5.940 45.215 6.130 ;
      RECT 49.825 5.940 50.015 6.130 ;
  END
END PREDRV_X2

END LIBRARY
