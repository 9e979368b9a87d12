VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_S
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_S 0.000 0.000 ;
    SIZE 80.000 BY 32.280 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.530 31.280 24.030 32.280 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.480 31.280 22.980 32.280 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.000 0.000 42.000 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 24.630 31.280 26.630 32.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 27.230 31.470 29.230 32.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 32.210 1.140 47.790 1.400 ;
      RECT 32.210 1.400 32.470 15.520 ;
      RECT 47.530 1.400 47.790 15.780 ;
      RECT 32.690 1.620 47.310 2.940 ;
      RECT 32.690 2.940 34.010 13.980 ;
      RECT 45.990 2.940 47.310 15.300 ;
      RECT 34.750 4.540 45.250 4.800 ;
      RECT 34.260 5.100 34.520 13.980 ;
      RECT 36.130 5.100 36.390 11.820 ;
      RECT 38.000 5.100 38.260 13.980 ;
      RECT 39.870 5.100 40.130 11.820 ;
      RECT 41.740 5.100 42.000 13.980 ;
      RECT 43.610 5.100 43.870 11.820 ;
      RECT 45.480 5.100 45.740 13.980 ;
      RECT 32.690 13.980 45.990 15.300 ;
      RECT 32.210 15.520 47.530 15.780 ;
      RECT 20.990 17.090 59.010 17.350 ;
      RECT 20.990 17.350 21.250 31.470 ;
      RECT 58.750 17.350 59.010 31.730 ;
      RECT 21.470 17.570 58.530 18.890 ;
      RECT 21.470 18.890 22.790 29.930 ;
      RECT 23.040 18.890 23.300 27.770 ;
      RECT 26.780 18.890 27.040 27.770 ;
      RECT 30.520 18.890 30.780 27.770 ;
      RECT 34.260 18.890 34.520 27.770 ;
      RECT 38.000 18.890 38.260 27.770 ;
      RECT 41.740 18.890 42.000 27.770 ;
      RECT 45.480 18.890 45.740 27.770 ;
      RECT 49.220 18.890 49.480 27.770 ;
      RECT 52.960 18.890 53.220 27.770 ;
      RECT 56.700 18.890 56.960 27.770 ;
      RECT 57.210 18.890 58.530 31.250 ;
      RECT 24.910 21.050 25.170 27.770 ;
      RECT 28.650 21.050 28.910 27.770 ;
      RECT 32.390 21.050 32.650 27.770 ;
      RECT 36.130 21.050 36.390 27.770 ;
      RECT 39.870 21.050 40.130 27.770 ;
      RECT 43.610 21.050 43.870 27.770 ;
      RECT 47.350 21.050 47.610 27.770 ;
      RECT 51.090 21.050 51.350 27.770 ;
      RECT 54.830 21.050 55.090 27.770 ;
      RECT 23.530 28.070 56.470 28.330 ;
      RECT 21.470 29.930 57.210 31.250 ;
      RECT 20.990 31.470 58.750 31.730 ;
    LAYER Metal2 ;
      RECT 38.000 1.000 42.000 5.240 ;
      RECT 22.480 4.420 35.040 4.920 ;
      RECT 22.480 4.920 22.980 31.280 ;
      RECT 36.130 5.240 43.870 11.680 ;
      RECT 38.000 11.680 42.000 21.190 ;
      RECT 32.690 13.980 34.690 17.350 ;
      RECT 42.600 13.980 44.600 17.350 ;
      RECT 35.290 15.520 37.290 18.890 ;
      RECT 45.200 15.520 47.200 18.890 ;
      RECT 24.910 21.190 55.090 27.630 ;
      RECT 23.530 28.055 24.030 31.280 ;
      RECT 24.630 29.930 26.630 31.280 ;
    LAYER Via1 ;
      RECT 34.800 4.575 34.990 4.765 ;
      RECT 36.165 5.290 36.355 5.480 ;
      RECT 39.905 5.290 40.095 5.480 ;
      RECT 43.645 5.290 43.835 5.480 ;
      RECT 36.165 5.700 36.355 5.890 ;
      RECT 39.905 5.700 40.095 5.890 ;
      RECT 43.645 5.700 43.835 5.890 ;
      RECT 36.165 6.110 36.355 6.300 ;
      RECT 39.905 6.110 40.095 6.300 ;
      RECT 43.645 6.110 43.835 6.300 ;
      RECT 36.165 6.520 36.355 6.710 ;
      RECT 39.905 6.520 40.095 6.710 ;
      RECT 43.645 6.520 43.835 6.710 ;
      RECT 36.165 6.930 36.355 7.120 ;
      RECT 39.905 6.930 40.095 7.120 ;
      RECT 43.645 6.930 43.835 7.120 ;
      RECT 36.165 7.340 36.355 7.530 ;
      RECT 39.905 7.340 40.095 7.530 ;
      RECT 43.645 7.340 43.835 7.530 ;
      RECT 36.165 7.750 36.355 7.940 ;
      RECT 39.905 7.750 40.095 7.940 ;
      RECT 43.645 7.750 43.835 7.940 ;
      RECT 36.165 8.160 36.355 8.350 ;
      RECT 39.905 8.160 40.095 8.350 ;
      RECT 43.645 8.160 43.835 8.350 ;
      RECT 36.165 8.570 36.355 8.760 ;
      RECT 39.905 8.570 40.095 8.760 ;
      RECT 43.645 8.570 43.835 8.760 ;
      RECT 36.165 8.980 36.355 9.170 ;
      RECT 39.905 8.980 40.095 9.170 ;
      RECT 43.645 8.980 43.835 9.170 ;
      RECT 36.165 9.390 36.355 9.580 ;
      RECT 39.905 9.390 40.095 9.580 ;
      RECT 43.645 9.390 43.835 9.580 ;
      RECT 36.165 9.800 36.355 9.990 ;
      RECT 39.905 9.800 40.095 9.990 ;
      RECT 43.645 9.800 43.835 9.990 ;
      RECT 36.165 10.210 36.355 10.400 ;
      RECT 39.905 10.210 40.095 10.400 ;
      RECT 43.645 10.210 43.835 10.400 ;
      RECT 36.165 10.620 36.355 10.810 ;
      RECT 39.905 10.620 40.095 10.810 ;
      RECT 43.645 10.620 43.835 10.810 ;
      RECT 36.165 11.030 36.355 11.220 ;
      RECT 39.905 11.030 40.095 11.220 ;
      RECT 43.645 11.030 43.835 11.220 ;
      RECT 36.165 11.440 36.355 11.630 ;
      RECT 39.905 11.440 40.095 11.630 ;
      RECT 43.645 11.440 43.835 11.630 ;
      RECT 32.875 14.065 33.065 14.255 ;
      RECT 33.355 14.065 33.545 14.255 ;
      RECT 33.835 14.065 34.025 14.255 ;
      RECT 34.315 14.065 34.505 14.255 ;
      RECT 42.785 14.065 42.975 14.255 ;
      RECT 43.265 14.065 43.455 14.255 ;
      RECT 43.745 14.065 43.935 14.255 ;
      RECT 44.225 14.065 44.415 14.255 ;
      RECT 32.875 14.545 33.065 14.735 ;
      RECT 33.355 14.545 33.545 14.735 ;
      RECT 33.835 14.545 34.025 14.735 ;
      RECT 34.315 14.545 34.505 14.735 ;
      RECT 42.785 14.545 42.975 14.735 ;
      RECT 43.265 14.545 43.455 14.735 ;
      RECT 43.745 14.545 43.935 14.735 ;
      RECT 44.225 14.545 44.415 14.735 ;
      RECT 32.875 15.025 33.065 15.215 ;
      RECT 33.355 15.025 33.545 15.215 ;
      RECT 33.835 15.025 34.025 15.215 ;
      RECT 34.315 15.025 34.505 15.215 ;
      RECT 42.785 15.025 42.975 15.215 ;
      RECT 43.265 15.025 43.455 15.215 ;
      RECT 43.745 15.025 43.935 15.215 ;
      RECT 44.225 15.025 44.415 15.215 ;
      RECT 35.475 15.555 35.665 15.745 ;
      RECT 35.955 15.555 36.145 15.745 ;
      RECT 36.435 15.555 36.625 15.745 ;
      RECT 36.915 15.555 37.105 15.745 ;
      RECT 45.385 15.555 45.575 15.745 ;
      RECT 45.865 15.555 46.055 15.745 ;
      RECT 46.345 15.555 46.535 15.745 ;
      RECT 46.825 15.555 47.015 15.745 ;
      RECT 32.875 17.125 33.065 17.315 ;
      RECT 33.355 17.125 33.545 17.315 ;
      RECT 33.835 17.125 34.025 17.315 ;
      RECT 34.315 17.125 34.505 17.315 ;
      RECT 42.785 17.125 42.975 17.315 ;
      RECT 43.265 17.125 43.455 17.315 ;
      RECT 43.745 17.125 43.935 17.315 ;
      RECT 44.225 17.125 44.415 17.315 ;
      RECT 35.475 17.655 35.665 17.845 ;
      RECT 35.955 17.655 36.145 17.845 ;
      RECT 36.435 17.655 36.625 17.845 ;
      RECT 36.915 17.655 37.105 17.845 ;
      RECT 45.385 17.655 45.575 17.845 ;
      RECT 45.865 17.655 46.055 17.845 ;
      RECT 46.345 17.655 46.535 17.845 ;
      RECT 46.825 17.655 47.015 17.845 ;
      RECT 35.475 18.135 35.665 18.325 ;
      RECT 35.955 18.135 36.145 18.325 ;
      RECT 36.435 18.135 36.625 18.325 ;
      RECT 36.915 18.135 37.105 18.325 ;
      RECT 45.385 18.135 45.575 18.325 ;
      RECT 45.865 18.135 46.055 18.325 ;
      RECT 46.345 18.135 46.535 18.325 ;
      RECT 46.825 18.135 47.015 18.325 ;
      RECT 35.475 18.615 35.665 18.805 ;
      RECT 35.955 18.615 36.145 18.805 ;
      RECT 36.435 18.615 36.625 18.805 ;
      RECT 36.915 18.615 37.105 18.805 ;
      RECT 45.385 18.615 45.575 18.805 ;
      RECT 45.865 18.615 46.055 18.805 ;
      RECT 46.345 18.615 46.535 18.805 ;
      RECT 46.825 18.615 47.015 18.805 ;
      RECT 24.945 21.240 25.135 21.430 ;
      RECT 28.685 21.240 28.875 21.430 ;
      RECT 32.425 21.240 32.615 21.430 ;
      RECT 36.165 21.240 36.355 21.430 ;
      RECT 39.905 21.240 40.095 21.430 ;
      RECT 43.645 21.240 43.835 21.430 ;
      RECT 47.385 21.240 47.575 21.430 ;
      RECT 51.125 21.240 51.315 21.430 ;
      RECT 54.865 21.240 55.055 21.430 ;
      RECT 24.945 21.650 25.135 21.840 ;
      RECT 28.685 21.650 28.875 21.840 ;
      RECT 32.425 21.650 32.615 21.840 ;
      RECT 36.165 21.650 36.355 21.840 ;
      RECT 39.905 21.650 40.095 21.840 ;
      RECT 43.645 21.650 43.835 21.840 ;
      RECT 47.385 21.650 47.575 21.840 ;
      RECT 51.125 21.650 51.315 21.840 ;
      RECT 54.865 21.650 55.055 21.840 ;
      RECT 24.945 22.060 25.135 22.250 ;
      RECT 28.685 22.060 28.875 22.250 ;
      RECT 32.425 22.060 32.615 22.250 ;
      RECT 36.165 22.060 36.355 22.250 ;
      RECT 39.905 22.060 40.095 22.250 ;
      RECT 43.645 22.060 43.835 22.250 ;
      RECT 47.385 22.060 47.575 22.250 ;
      RECT 51.125 22.060 51.315 22.250 ;
      RECT 54.865 22.060 55.055 22.250 ;
      RECT 24.945 22.470 25.135 22.660 ;
      RECT 28.685 22.470 28.875 22.660 ;
      RECT 32.425 22.470 32.615 22.660 ;
      RECT 36.165 22.470 36.355 22.660 ;
      RECT 39.905 22.470 40.095 22.660 ;
      RECT 43.645 22.470 43.835 22.660 ;
      RECT 47.385 22.470 47.575 22.660 ;
      RECT 51.125 22.470 51.315 22.660 ;
      RECT 54.865 22.470 55.055 22.660 ;
      RECT 24.945 22.880 25.135 23.070 ;
      RECT 28.685 22.880 28.875 23.070 ;
      RECT 32.425 22.880 32.615 23.070 ;
      RECT 36.165 22.880 36.355 23.070 ;
      RECT 39.905 22.880 40.095 23.070 ;
      RECT 43.645 22.880 43.835 23.070 ;
      RECT 47.385 22.880 47.575 23.070 ;
      RECT 51.125 22.880 51.315 23.070 ;
      RECT 54.865 22.880 55.055 23.070 ;
      RECT 24.945 23.290 25.135 23.480 ;
      RECT 28.685 23.290 28.875 23.480 ;
      RECT 32.425 23.290 32.615 23.480 ;
      RECT 36.165 23.290 36.355 23.480 ;
      RECT 39.905 23.290 40.095 23.480 ;
      RECT 43.645 23.290 43.835 23.480 ;
      RECT 47.385 23.290 47.575 23.480 ;
      RECT 51.125 23.290 51.315 23.480 ;
      RECT 54.865 23.290 55.055 23.480 ;
      RECT 24.945 23.700 25.135 23.890 ;
      RECT 28.685 23.700 28.875 23.890 ;
      RECT 32.425 23.700 32.615 23.890 ;
      RECT 36.165 23.700 36.355 23.890 ;
      RECT 39.905 23.700 40.095 23.890 ;
      RECT 43.645 23.700 43.835 23.890 ;
      RECT 47.385 23.700 47.575 23.890 ;
      RECT 51.125 23.700 51.315 23.890 ;
      RECT 54.865 23.700 55.055 23.890 ;
      RECT 24.945 24.110 25.135 24.300 ;
      RECT 28.685 24.110 28.875 24.300 ;
      RECT 32.425 24.110 32.615 24.300 ;
      RECT 36.165 24.110 36.355 24.300 ;
      RECT 39.905 24.110 40.095 24.300 ;
      RECT 43.645 24.110 43.835 24.300 ;
      RECT 47.385 24.110 47.575 24.300 ;
      RECT 51.125 24.110 51.315 24.300 ;
      RECT 54.865 24.110 55.055 24.300 ;
      RECT 24.945 24.520 25.135 24.710 ;
      RECT 28.685 24.520 28.875 24.710 ;
      RECT 32.425 24.520 32.615 24.710 ;
      RECT 36.165 24.520 36.355 24.710 ;
      RECT 39.905 24.520 40.095 24.710 ;
      RECT 43.645 24.520 43.835 24.710 ;
      RECT 47.385 24.520 47.575 24.710 ;
      RECT 51.125 24.520 51.315 24.710 ;
      RECT 54.865 24.520 55.055 24.710 ;
      RECT 24.945 24.930 25.135 25.120 ;
      RECT 28.685 24.930 28.875 25.120 ;
      RECT 32.425 24.930 32.615 25.120 ;
      RECT 36.165 24.930 36.355 25.120 ;
      RECT 39.905 24.930 40.095 25.120 ;
      RECT 43.645 24.930 43.835 25.120 ;
      RECT 47.385 24.930 47.575 25.120 ;
      RECT 51.125 24.930 51.315 25.120 ;
      RECT 54.865 24.930 55.055 25.120 ;
      RECT 24.945 25.340 25.135 25.530 ;
      RECT 28.685 25.340 28.875 25.530 ;
      RECT 32.425 25.340 32.615 25.530 ;
      RECT 36.165 25.340 36.355 25.530 ;
      RECT 39.905 25.340 40.095 25.530 ;
      RECT 43.645 25.340 43.835 25.530 ;
      RECT 47.385 25.340 47.575 25.530 ;
      RECT 51.125 25.340 51.315 25.530 ;
      RECT 54.865 25.340 55.055 25.530 ;
      RECT 24.945 25.750 25.135 25.940 ;
      RECT 28.685 25.750 28.875 25.940 ;
      RECT 32.425 25.750 32.615 25.940 ;
      RECT 36.165 25.750 36.355 25.940 ;
      RECT 39.905 25.750 40.095 25.940 ;
      RECT 43.645 25.750 43.835 25.940 ;
      RECT 47.385 25.750 47.575 25.940 ;
      RECT 51.125 25.750 51.315 25.940 ;
      RECT 54.865 25.750 55.055 25.940 ;
      RECT 24.945 26.160 25.135 26.350 ;
      RECT 28.685 26.160 28.875 26.350 ;
      RECT 32.425 26.160 32.615 26.350 ;
      RECT 36.165 26.160 36.355 26.350 ;
      RECT 39.905 26.160 40.095 26.350 ;
      RECT 43.645 26.160 43.835 26.350 ;
      RECT 47.385 26.160 47.575 26.350 ;
      RECT 51.125 26.160 51.315 26.350 ;
      RECT 54.865 26.160 55.055 26.350 ;
      RECT 24.945 26.570 25.135 26.760 ;
      RECT 28.685 26.570 28.875 26.760 ;
      RECT 32.425 26.570 32.615 26.760 ;
      RECT 36.165 26.570 36.355 26.760 ;
      RECT 39.905 26.570 40.095 26.760 ;
      RECT 43.645 26.570 43.835 26.760 ;
      RECT 47.385 26.570 47.575 26.760 ;
      RECT 51.125 26.570 51.315 26.760 ;
      RECT 54.865 26.570 55.055 26.760 ;
      RECT 24.945 26.980 25.135 27.170 ;
      RECT 28.685 26.980 28.875 27.170 ;
      RECT 32.425 26.980 32.615 27.170 ;
      RECT 36.165 26.980 36.355 27.170 ;
      RECT 39.905 26.980 40.095 27.170 ;
      RECT 43.645 26.980 43.835 27.170 ;
      RECT 47.385 26.980 47.575 27.170 ;
      RECT 51.125 26.980 51.315 27.170 ;
      RECT 54.865 26.980 55.055 27.170 ;
      RECT 24.945 27.390 25.135 27.580 ;
      RECT 28.685 27.390 28.875 27.580 ;
      RECT 32.425 27.390 32.615 27.580 ;
      RECT 36.165 27.390 36.355 27.580 ;
      RECT 39.905 27.390 40.095 27.580 ;
      RECT 43.645 27.390 43.835 27.580 ;
      RECT 47.385 27.390 47.575 27.580 ;
      RECT 51.125 27.390 51.315 27.580 ;
      RECT 54.865 27.390 55.055 27.580 ;
      RECT 23.580 28.105 23.770 28.295 ;
      RECT 24.815 30.015 25.005 30.205 ;
      RECT 25.295 30.015 25.485 30.205 ;
      RECT 25.775 30.015 25.965 30.205 ;
      RECT 26.255 30.015 26.445 30.205 ;
      RECT 24.815 30.495 25.005 30.685 ;
      RECT 25.295 30.495 25.485 30.685 ;
      RECT 25.775 30.495 25.965 30.685 ;
      RECT 26.255 30.495 26.445 30.685 ;
      RECT 24.815 30.975 25.005 31.165 ;
      RECT 25.295 30.975 25.485 31.165 ;
      RECT 25.775 30.975 25.965 31.165 ;
      RECT 26.255 30.975 26.445 31.165 ;
      RECT 27.415 31.505 27.605 31.695 ;
      RECT 27.895 31.505 28.085 31.695 ;
      RECT 28.375 31.505 28.565 31.695 ;
      RECT 28.855 31.505 29.045 31.695 ;
  END
END OUTDRV_S

END LIBRARY
