VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PREDRV
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    FOREIGN PREDRV 0.000 0.000 ;
    SIZE 26.880 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.775 3.920 25.105 4.120 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.815 3.440 7.825 3.640 ;
    END
  END EN
  PIN PG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.175 1.425 11.665 1.625 ;
    END
  END PG
  PIN NG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.495 2.245 23.665 2.445 ;
    END
  END NG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 26.880 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 26.880 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.300 0.625 1.670 ;
      RECT 2.255 0.300 2.545 2.900 ;
      RECT 8.015 0.300 8.305 2.900 ;
      RECT 11.855 0.300 12.145 2.900 ;
      RECT 13.775 0.300 14.065 2.900 ;
      RECT 15.695 0.300 15.985 2.900 ;
      RECT 16.655 0.300 16.945 1.670 ;
      RECT 1.295 0.970 1.585 2.080 ;
      RECT 5.135 0.970 5.425 2.900 ;
      RECT 8.975 0.970 9.265 6.590 ;
      RECT 9.935 0.970 10.225 6.590 ;
      RECT 12.815 0.970 13.105 2.900 ;
      RECT 14.735 0.970 15.025 2.900 ;
      RECT 17.615 0.970 17.905 6.590 ;
      RECT 4.175 1.380 4.465 6.590 ;
      RECT 10.415 1.380 10.705 3.685 ;
      RECT 11.375 1.380 11.665 2.080 ;
      RECT 15.215 1.790 15.505 5.770 ;
      RECT 8.495 2.200 8.785 3.685 ;
      RECT 23.375 2.200 23.665 6.590 ;
      RECT 4.655 2.610 4.945 3.685 ;
      RECT 5.615 2.610 5.905 3.685 ;
      RECT 0.815 3.395 1.105 3.710 ;
      RECT 2.735 3.395 3.025 3.710 ;
      RECT 3.695 3.395 3.985 4.165 ;
      RECT 6.575 3.395 6.865 4.165 ;
      RECT 7.535 3.395 7.825 3.710 ;
      RECT 12.335 3.395 12.625 4.165 ;
      RECT 13.295 3.395 13.585 4.165 ;
      RECT 14.255 3.395 14.545 4.165 ;
      RECT 17.135 3.395 17.425 3.710 ;
      RECT 18.095 3.395 18.385 4.165 ;
      RECT 22.895 3.395 23.185 4.165 ;
      RECT 23.855 3.395 24.145 4.165 ;
      RECT 1.775 3.875 2.065 4.190 ;
      RECT 16.175 3.875 16.465 4.190 ;
      RECT 19.055 3.875 19.345 4.190 ;
      RECT 20.015 3.875 20.305 5.770 ;
      RECT 20.975 3.875 21.265 5.770 ;
      RECT 21.935 3.875 22.225 4.190 ;
      RECT 24.815 3.875 25.105 4.190 ;
      RECT 25.775 3.875 26.065 5.770 ;
      RECT 0.335 4.660 0.625 6.590 ;
      RECT 1.295 4.660 1.585 7.260 ;
      RECT 2.255 4.660 2.545 6.590 ;
      RECT 3.215 4.660 3.505 7.260 ;
      RECT 6.095 4.660 6.385 7.260 ;
      RECT 7.055 4.660 7.345 6.590 ;
      RECT 8.015 4.660 8.305 7.260 ;
      RECT 10.895 4.660 11.185 7.260 ;
      RECT 11.855 4.660 12.145 6.590 ;
      RECT 12.815 4.660 13.105 7.260 ;
      RECT 13.775 4.660 14.065 6.590 ;
      RECT 14.735 4.660 15.025 7.260 ;
      RECT 20.495 4.660 20.785 7.260 ;
      RECT 26.255 4.660 26.545 7.260 ;
      RECT 5.135 5.890 5.425 7.260 ;
    LAYER Metal2 ;
      RECT 1.295 1.835 15.505 2.035 ;
      RECT 4.655 2.655 9.265 2.855 ;
      RECT 9.935 3.440 24.145 3.640 ;
      RECT 0.335 5.525 26.065 5.725 ;
      RECT 2.255 5.935 14.065 6.135 ;
    LAYER Via1 ;
      RECT 4.225 1.430 4.415 1.620 ;
      RECT 5.185 1.430 5.375 1.620 ;
      RECT 10.465 1.430 10.655 1.620 ;
      RECT 11.425 1.430 11.615 1.620 ;
      RECT 1.345 1.840 1.535 2.030 ;
      RECT 15.265 1.840 15.455 2.030 ;
      RECT 8.545 2.250 8.735 2.440 ;
      RECT 12.865 2.250 13.055 2.440 ;
      RECT 14.785 2.250 14.975 2.440 ;
      RECT 17.665 2.250 17.855 2.440 ;
      RECT 23.425 2.250 23.615 2.440 ;
      RECT 4.705 2.660 4.895 2.850 ;
      RECT 5.665 2.660 5.855 2.850 ;
      RECT 9.025 2.660 9.215 2.850 ;
      RECT 0.865 3.445 1.055 3.635 ;
      RECT 2.785 3.445 2.975 3.635 ;
      RECT 7.585 3.445 7.775 3.635 ;
      RECT 9.985 3.445 10.175 3.635 ;
      RECT 17.185 3.445 17.375 3.635 ;
      RECT 18.145 3.445 18.335 3.635 ;
      RECT 22.945 3.445 23.135 3.635 ;
      RECT 23.905 3.445 24.095 3.635 ;
      RECT 1.825 3.925 2.015 4.115 ;
      RECT 3.745 3.925 3.935 4.115 ;
      RECT 6.625 3.925 6.815 4.115 ;
      RECT 12.385 3.925 12.575 4.115 ;
      RECT 13.345 3.925 13.535 4.115 ;
      RECT 14.305 3.925 14.495 4.115 ;
      RECT 16.225 3.925 16.415 4.115 ;
      RECT 19.105 3.925 19.295 4.115 ;
      RECT 21.985 3.925 22.175 4.115 ;
      RECT 24.865 3.925 25.055 4.115 ;
      RECT 0.385 5.530 0.575 5.720 ;
      RECT 15.265 5.530 15.455 5.720 ;
      RECT 20.065 5.530 20.255 5.720 ;
      RECT 21.025 5.530 21.215 5.720 ;
      RECT 25.825 5.530 26.015 5.720 ;
      RECT 2.305 5.940 2.495 6.130 ;
      RECT 4.225 5.940 4.415 6.130 ;
      RECT 7.105 5.940 7.295 6.130 ;
      RECT 11.905 5.940 12.095 6.130 ;
      RECT 13.825 5.940 14.015 6.130 ;
  END
END PREDRV

END LIBRARY
