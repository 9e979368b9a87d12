VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_T
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_T 0.000 0.000 ;
    SIZE 80.000 BY 32.680 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.490 31.680 20.990 32.680 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.440 31.680 19.940 32.680 ;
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
        RECT 21.590 31.680 23.590 32.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 24.190 31.870 26.190 32.680 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 31.450 1.140 48.550 1.400 ;
      RECT 31.450 1.400 31.710 15.720 ;
      RECT 48.290 1.400 48.550 15.980 ;
      RECT 31.930 1.620 48.070 2.940 ;
      RECT 31.930 2.940 33.250 14.180 ;
      RECT 46.750 2.940 48.070 15.500 ;
      RECT 33.990 4.640 46.010 4.900 ;
      RECT 33.500 5.200 33.760 14.180 ;
      RECT 35.370 5.200 35.630 11.920 ;
      RECT 37.620 5.200 37.880 14.180 ;
      RECT 39.870 5.200 40.130 11.920 ;
      RECT 42.120 5.200 42.380 14.180 ;
      RECT 44.370 5.200 44.630 11.920 ;
      RECT 46.240 5.200 46.500 14.180 ;
      RECT 31.930 14.180 46.750 15.500 ;
      RECT 31.450 15.720 48.290 15.980 ;
      RECT 17.950 17.290 62.050 17.550 ;
      RECT 17.950 17.550 18.210 31.870 ;
      RECT 61.790 17.550 62.050 32.130 ;
      RECT 18.430 17.770 61.570 19.090 ;
      RECT 18.430 19.090 19.750 30.330 ;
      RECT 20.000 19.090 20.260 28.070 ;
      RECT 24.120 19.090 24.380 28.070 ;
      RECT 28.620 19.090 28.880 28.070 ;
      RECT 33.120 19.090 33.380 28.070 ;
      RECT 37.620 19.090 37.880 28.070 ;
      RECT 42.120 19.090 42.380 28.070 ;
      RECT 46.620 19.090 46.880 28.070 ;
      RECT 51.120 19.090 51.380 28.070 ;
      RECT 55.620 19.090 55.880 28.070 ;
      RECT 59.740 19.090 60.000 28.070 ;
      RECT 60.250 19.090 61.570 31.650 ;
      RECT 21.870 21.350 22.130 28.070 ;
      RECT 26.370 21.350 26.630 28.070 ;
      RECT 30.870 21.350 31.130 28.070 ;
      RECT 35.370 21.350 35.630 28.070 ;
      RECT 39.870 21.350 40.130 28.070 ;
      RECT 44.370 21.350 44.630 28.070 ;
      RECT 48.870 21.350 49.130 28.070 ;
      RECT 53.370 21.350 53.630 28.070 ;
      RECT 57.870 21.350 58.130 28.070 ;
      RECT 20.490 28.370 59.510 28.630 ;
      RECT 18.430 30.330 60.250 31.650 ;
      RECT 17.950 31.870 61.790 32.130 ;
    LAYER Metal2 ;
      RECT 38.000 1.000 42.000 5.340 ;
      RECT 19.440 4.520 34.280 5.020 ;
      RECT 19.440 5.020 19.940 31.680 ;
      RECT 35.370 5.340 44.630 11.780 ;
      RECT 38.000 11.780 42.000 21.490 ;
      RECT 31.930 14.180 33.930 17.550 ;
      RECT 42.600 14.180 44.600 17.550 ;
      RECT 34.530 15.720 36.530 19.090 ;
      RECT 45.200 15.720 47.200 19.090 ;
      RECT 21.870 21.490 58.130 27.930 ;
      RECT 20.490 28.355 20.990 31.680 ;
      RECT 21.590 30.330 23.590 31.680 ;
    LAYER Via1 ;
      RECT 34.040 4.675 34.230 4.865 ;
      RECT 35.405 5.390 35.595 5.580 ;
      RECT 39.905 5.390 40.095 5.580 ;
      RECT 44.405 5.390 44.595 5.580 ;
      RECT 35.405 5.800 35.595 5.990 ;
      RECT 39.905 5.800 40.095 5.990 ;
      RECT 44.405 5.800 44.595 5.990 ;
      RECT 35.405 6.210 35.595 6.400 ;
      RECT 39.905 6.210 40.095 6.400 ;
      RECT 44.405 6.210 44.595 6.400 ;
      RECT 35.405 6.620 35.595 6.810 ;
      RECT 39.905 6.620 40.095 6.810 ;
      RECT 44.405 6.620 44.595 6.810 ;
      RECT 35.405 7.030 35.595 7.220 ;
      RECT 39.905 7.030 40.095 7.220 ;
      RECT 44.405 7.030 44.595 7.220 ;
      RECT 35.405 7.440 35.595 7.630 ;
      RECT 39.905 7.440 40.095 7.630 ;
      RECT 44.405 7.440 44.595 7.630 ;
      RECT 35.405 7.850 35.595 8.040 ;
      RECT 39.905 7.850 40.095 8.040 ;
      RECT 44.405 7.850 44.595 8.040 ;
      RECT 35.405 8.260 35.595 8.450 ;
      RECT 39.905 8.260 40.095 8.450 ;
      RECT 44.405 8.260 44.595 8.450 ;
      RECT 35.405 8.670 35.595 8.860 ;
      RECT 39.905 8.670 40.095 8.860 ;
      RECT 44.405 8.670 44.595 8.860 ;
      RECT 35.405 9.080 35.595 9.270 ;
      RECT 39.905 9.080 40.095 9.270 ;
      RECT 44.405 9.080 44.595 9.270 ;
      RECT 35.405 9.490 35.595 9.680 ;
      RECT 39.905 9.490 40.095 9.680 ;
      RECT 44.405 9.490 44.595 9.680 ;
      RECT 35.405 9.900 35.595 10.090 ;
      RECT 39.905 9.900 40.095 10.090 ;
      RECT 44.405 9.900 44.595 10.090 ;
      RECT 35.405 10.310 35.595 10.500 ;
      RECT 39.905 10.310 40.095 10.500 ;
      RECT 44.405 10.310 44.595 10.500 ;
      RECT 35.405 10.720 35.595 10.910 ;
      RECT 39.905 10.720 40.095 10.910 ;
      RECT 44.405 10.720 44.595 10.910 ;
      RECT 35.405 11.130 35.595 11.320 ;
      RECT 39.905 11.130 40.095 11.320 ;
      RECT 44.405 11.130 44.595 11.320 ;
      RECT 35.405 11.540 35.595 11.730 ;
      RECT 39.905 11.540 40.095 11.730 ;
      RECT 44.405 11.540 44.595 11.730 ;
      RECT 32.115 14.265 32.305 14.455 ;
      RECT 32.595 14.265 32.785 14.455 ;
      RECT 33.075 14.265 33.265 14.455 ;
      RECT 33.555 14.265 33.745 14.455 ;
      RECT 42.785 14.265 42.975 14.455 ;
      RECT 43.265 14.265 43.455 14.455 ;
      RECT 43.745 14.265 43.935 14.455 ;
      RECT 44.225 14.265 44.415 14.455 ;
      RECT 32.115 14.745 32.305 14.935 ;
      RECT 32.595 14.745 32.785 14.935 ;
      RECT 33.075 14.745 33.265 14.935 ;
      RECT 33.555 14.745 33.745 14.935 ;
      RECT 42.785 14.745 42.975 14.935 ;
      RECT 43.265 14.745 43.455 14.935 ;
      RECT 43.745 14.745 43.935 14.935 ;
      RECT 44.225 14.745 44.415 14.935 ;
      RECT 32.115 15.225 32.305 15.415 ;
      RECT 32.595 15.225 32.785 15.415 ;
      RECT 33.075 15.225 33.265 15.415 ;
      RECT 33.555 15.225 33.745 15.415 ;
      RECT 42.785 15.225 42.975 15.415 ;
      RECT 43.265 15.225 43.455 15.415 ;
      RECT 43.745 15.225 43.935 15.415 ;
      RECT 44.225 15.225 44.415 15.415 ;
      RECT 34.715 15.755 34.905 15.945 ;
      RECT 35.195 15.755 35.385 15.945 ;
      RECT 35.675 15.755 35.865 15.945 ;
      RECT 36.155 15.755 36.345 15.945 ;
      RECT 45.385 15.755 45.575 15.945 ;
      RECT 45.865 15.755 46.055 15.945 ;
      RECT 46.345 15.755 46.535 15.945 ;
      RECT 46.825 15.755 47.015 15.945 ;
      RECT 32.115 17.325 32.305 17.515 ;
      RECT 32.595 17.325 32.785 17.515 ;
      RECT 33.075 17.325 33.265 17.515 ;
      RECT 33.555 17.325 33.745 17.515 ;
      RECT 42.785 17.325 42.975 17.515 ;
      RECT 43.265 17.325 43.455 17.515 ;
      RECT 43.745 17.325 43.935 17.515 ;
      RECT 44.225 17.325 44.415 17.515 ;
      RECT 34.715 17.855 34.905 18.045 ;
      RECT 35.195 17.855 35.385 18.045 ;
      RECT 35.675 17.855 35.865 18.045 ;
      RECT 36.155 17.855 36.345 18.045 ;
      RECT 45.385 17.855 45.575 18.045 ;
      RECT 45.865 17.855 46.055 18.045 ;
      RECT 46.345 17.855 46.535 18.045 ;
      RECT 46.825 17.855 47.015 18.045 ;
      RECT 34.715 18.335 34.905 18.525 ;
      RECT 35.195 18.335 35.385 18.525 ;
      RECT 35.675 18.335 35.865 18.525 ;
      RECT 36.155 18.335 36.345 18.525 ;
      RECT 45.385 18.335 45.575 18.525 ;
      RECT 45.865 18.335 46.055 18.525 ;
      RECT 46.345 18.335 46.535 18.525 ;
      RECT 46.825 18.335 47.015 18.525 ;
      RECT 34.715 18.815 34.905 19.005 ;
      RECT 35.195 18.815 35.385 19.005 ;
      RECT 35.675 18.815 35.865 19.005 ;
      RECT 36.155 18.815 36.345 19.005 ;
      RECT 45.385 18.815 45.575 19.005 ;
      RECT 45.865 18.815 46.055 19.005 ;
      RECT 46.345 18.815 46.535 19.005 ;
      RECT 46.825 18.815 47.015 19.005 ;
      RECT 21.905 21.540 22.095 21.730 ;
      RECT 26.405 21.540 26.595 21.730 ;
      RECT 30.905 21.540 31.095 21.730 ;
      RECT 35.405 21.540 35.595 21.730 ;
      RECT 39.905 21.540 40.095 21.730 ;
      RECT 44.405 21.540 44.595 21.730 ;
      RECT 48.905 21.540 49.095 21.730 ;
      RECT 53.405 21.540 53.595 21.730 ;
      RECT 57.905 21.540 58.095 21.730 ;
      RECT 21.905 21.950 22.095 22.140 ;
      RECT 26.405 21.950 26.595 22.140 ;
      RECT 30.905 21.950 31.095 22.140 ;
      RECT 35.405 21.950 35.595 22.140 ;
      RECT 39.905 21.950 40.095 22.140 ;
      RECT 44.405 21.950 44.595 22.140 ;
      RECT 48.905 21.950 49.095 22.140 ;
      RECT 53.405 21.950 53.595 22.140 ;
      RECT 57.905 21.950 58.095 22.140 ;
      RECT 21.905 22.360 22.095 22.550 ;
      RECT 26.405 22.360 26.595 22.550 ;
      RECT 30.905 22.360 31.095 22.550 ;
      RECT 35.405 22.360 35.595 22.550 ;
      RECT 39.905 22.360 40.095 22.550 ;
      RECT 44.405 22.360 44.595 22.550 ;
      RECT 48.905 22.360 49.095 22.550 ;
      RECT 53.405 22.360 53.595 22.550 ;
      RECT 57.905 22.360 58.095 22.550 ;
      RECT 21.905 22.770 22.095 22.960 ;
      RECT 26.405 22.770 26.595 22.960 ;
      RECT 30.905 22.770 31.095 22.960 ;
      RECT 35.405 22.770 35.595 22.960 ;
      RECT 39.905 22.770 40.095 22.960 ;
      RECT 44.405 22.770 44.595 22.960 ;
      RECT 48.905 22.770 49.095 22.960 ;
      RECT 53.405 22.770 53.595 22.960 ;
      RECT 57.905 22.770 58.095 22.960 ;
      RECT 21.905 23.180 22.095 23.370 ;
      RECT 26.405 23.180 26.595 23.370 ;
      RECT 30.905 23.180 31.095 23.370 ;
      RECT 35.405 23.180 35.595 23.370 ;
      RECT 39.905 23.180 40.095 23.370 ;
      RECT 44.405 23.180 44.595 23.370 ;
      RECT 48.905 23.180 49.095 23.370 ;
      RECT 53.405 23.180 53.595 23.370 ;
      RECT 57.905 23.180 58.095 23.370 ;
      RECT 21.905 23.590 22.095 23.780 ;
      RECT 26.405 23.590 26.595 23.780 ;
      RECT 30.905 23.590 31.095 23.780 ;
      RECT 35.405 23.590 35.595 23.780 ;
      RECT 39.905 23.590 40.095 23.780 ;
      RECT 44.405 23.590 44.595 23.780 ;
      RECT 48.905 23.590 49.095 23.780 ;
      RECT 53.405 23.590 53.595 23.780 ;
      RECT 57.905 23.590 58.095 23.780 ;
      RECT 21.905 24.000 22.095 24.190 ;
      RECT 26.405 24.000 26.595 24.190 ;
      RECT 30.905 24.000 31.095 24.190 ;
      RECT 35.405 24.000 35.595 24.190 ;
      RECT 39.905 24.000 40.095 24.190 ;
      RECT 44.405 24.000 44.595 24.190 ;
      RECT 48.905 24.000 49.095 24.190 ;
      RECT 53.405 24.000 53.595 24.190 ;
      RECT 57.905 24.000 58.095 24.190 ;
      RECT 21.905 24.410 22.095 24.600 ;
      RECT 26.405 24.410 26.595 24.600 ;
      RECT 30.905 24.410 31.095 24.600 ;
      RECT 35.405 24.410 35.595 24.600 ;
      RECT 39.905 24.410 40.095 24.600 ;
      RECT 44.405 24.410 44.595 24.600 ;
      RECT 48.905 24.410 49.095 24.600 ;
      RECT 53.405 24.410 53.595 24.600 ;
      RECT 57.905 24.410 58.095 24.600 ;
      RECT 21.905 24.820 22.095 25.010 ;
      RECT 26.405 24.820 26.595 25.010 ;
      RECT 30.905 24.820 31.095 25.010 ;
      RECT 35.405 24.820 35.595 25.010 ;
      RECT 39.905 24.820 40.095 25.010 ;
      RECT 44.405 24.820 44.595 25.010 ;
      RECT 48.905 24.820 49.095 25.010 ;
      RECT 53.405 24.820 53.595 25.010 ;
      RECT 57.905 24.820 58.095 25.010 ;
      RECT 21.905 25.230 22.095 25.420 ;
      RECT 26.405 25.230 26.595 25.420 ;
      RECT 30.905 25.230 31.095 25.420 ;
      RECT 35.405 25.230 35.595 25.420 ;
      RECT 39.905 25.230 40.095 25.420 ;
      RECT 44.405 25.230 44.595 25.420 ;
      RECT 48.905 25.230 49.095 25.420 ;
      RECT 53.405 25.230 53.595 25.420 ;
      RECT 57.905 25.230 58.095 25.420 ;
      RECT 21.905 25.640 22.095 25.830 ;
      RECT 26.405 25.640 26.595 25.830 ;
      RECT 30.905 25.640 31.095 25.830 ;
      RECT 35.405 25.640 35.595 25.830 ;
      RECT 39.905 25.640 40.095 25.830 ;
      RECT 44.405 25.640 44.595 25.830 ;
      RECT 48.905 25.640 49.095 25.830 ;
      RECT 53.405 25.640 53.595 25.830 ;
      RECT 57.905 25.640 58.095 25.830 ;
      RECT 21.905 26.050 22.095 26.240 ;
      RECT 26.405 26.050 26.595 26.240 ;
      RECT 30.905 26.050 31.095 26.240 ;
      RECT 35.405 26.050 35.595 26.240 ;
      RECT 39.905 26.050 40.095 26.240 ;
      RECT 44.405 26.050 44.595 26.240 ;
      RECT 48.905 26.050 49.095 26.240 ;
      RECT 53.405 26.050 53.595 26.240 ;
      RECT 57.905 26.050 58.095 26.240 ;
      RECT 21.905 26.460 22.095 26.650 ;
      RECT 26.405 26.460 26.595 26.650 ;
      RECT 30.905 26.460 31.095 26.650 ;
      RECT 35.405 26.460 35.595 26.650 ;
      RECT 39.905 26.460 40.095 26.650 ;
      RECT 44.405 26.460 44.595 26.650 ;
      RECT 48.905 26.460 49.095 26.650 ;
      RECT 53.405 26.460 53.595 26.650 ;
      RECT 57.905 26.460 58.095 26.650 ;
      RECT 21.905 26.870 22.095 27.060 ;
      RECT 26.405 26.870 26.595 27.060 ;
      RECT 30.905 26.870 31.095 27.060 ;
      RECT 35.405 26.870 35.595 27.060 ;
      RECT 39.905 26.870 40.095 27.060 ;
      RECT 44.405 26.870 44.595 27.060 ;
      RECT 48.905 26.870 49.095 27.060 ;
      RECT 53.405 26.870 53.595 27.060 ;
      RECT 57.905 26.870 58.095 27.060 ;
      RECT 21.905 27.280 22.095 27.470 ;
      RECT 26.405 27.280 26.595 27.470 ;
      RECT 30.905 27.280 31.095 27.470 ;
      RECT 35.405 27.280 35.595 27.470 ;
      RECT 39.905 27.280 40.095 27.470 ;
      RECT 44.405 27.280 44.595 27.470 ;
      RECT 48.905 27.280 49.095 27.470 ;
      RECT 53.405 27.280 53.595 27.470 ;
      RECT 57.905 27.280 58.095 27.470 ;
      RECT 21.905 27.690 22.095 27.880 ;
      RECT 26.405 27.690 26.595 27.880 ;
      RECT 30.905 27.690 31.095 27.880 ;
      RECT 35.405 27.690 35.595 27.880 ;
      RECT 39.905 27.690 40.095 27.880 ;
      RECT 44.405 27.690 44.595 27.880 ;
      RECT 48.905 27.690 49.095 27.880 ;
      RECT 53.405 27.690 53.595 27.880 ;
      RECT 57.905 27.690 58.095 27.880 ;
      RECT 20.540 28.405 20.730 28.595 ;
      RECT 21.775 30.415 21.965 30.605 ;
      RECT 22.255 30.415 22.445 30.605 ;
      RECT 22.735 30.415 22.925 30.605 ;
      RECT 23.215 30.415 23.405 30.605 ;
      RECT 21.775 30.895 21.965 31.085 ;
      RECT 22.255 30.895 22.445 31.085 ;
      RECT 22.735 30.895 22.925 31.085 ;
      RECT 23.215 30.895 23.405 31.085 ;
      RECT 21.775 31.375 21.965 31.565 ;
      RECT 22.255 31.375 22.445 31.565 ;
      RECT 22.735 31.375 22.925 31.565 ;
      RECT 23.215 31.375 23.405 31.565 ;
      RECT 24.375 31.905 24.565 32.095 ;
      RECT 24.855 31.905 25.045 32.095 ;
      RECT 25.335 31.905 25.525 32.095 ;
      RECT 25.815 31.905 26.005 32.095 ;
  END
END OUTDRV_T

END LIBRARY
