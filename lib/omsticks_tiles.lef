VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rl_and2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_and2 0.000 0.000 ;
  SIZE 13.440 BY 15.120 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.260 4.525 9.460 4.950 ;
        RECT 9.215 4.950 9.505 5.240 ;
        RECT 9.260 5.240 9.460 5.850 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 8.595 8.500 9.425 ;
        RECT 8.255 9.425 8.545 9.715 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.000 5.140 1.965 ;
        RECT 4.895 1.965 5.185 2.255 ;
        RECT 4.940 2.255 5.140 5.355 ;
        RECT 4.895 5.355 5.185 5.645 ;
    END
  END CLK
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 0.000 10.900 1.040 ;
        RECT 10.655 1.040 10.945 1.330 ;
        RECT 10.700 1.330 10.900 2.370 ;
        RECT 10.655 2.370 10.945 2.660 ;
        RECT 10.700 2.660 10.900 2.870 ;
        RECT 10.655 2.870 10.945 3.160 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 0.000 8.500 1.040 ;
        RECT 8.255 1.040 8.545 1.330 ;
        RECT 8.300 1.330 8.500 1.560 ;
        RECT 8.255 1.560 8.545 1.850 ;
        RECT 8.300 1.850 8.500 2.870 ;
        RECT 8.255 2.870 8.545 3.160 ;
    END
  END OUTB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 0.605 ;
        RECT 0.575 0.605 0.865 0.895 ;
        RECT 0.620 0.895 0.820 6.665 ;
        RECT 0.575 6.665 0.865 6.955 ;
        RECT 0.620 6.955 0.820 8.165 ;
        RECT 0.575 8.165 0.865 8.455 ;
        RECT 0.620 8.455 0.820 14.225 ;
        RECT 0.575 14.225 0.865 14.515 ;
        RECT 0.620 14.515 0.820 15.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.000 1.300 0.105 ;
        RECT 1.055 0.105 1.345 0.395 ;
        RECT 1.100 0.395 1.300 7.165 ;
        RECT 1.055 7.165 1.345 7.455 ;
        RECT 1.100 7.455 1.300 7.665 ;
        RECT 1.055 7.665 1.345 7.955 ;
        RECT 1.100 7.955 1.300 14.725 ;
        RECT 1.055 14.725 1.345 15.015 ;
        RECT 1.100 15.015 1.300 15.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.220 13.440 0.220 ;
      RECT 1.055 0.220 1.345 0.395 ;
      RECT 9.285 0.220 9.545 0.385 ;
      RECT 6.815 0.440 7.105 0.505 ;
      RECT 12.095 0.440 12.385 0.505 ;
      RECT 6.815 0.505 9.105 0.665 ;
      RECT 9.725 0.505 12.385 0.665 ;
      RECT 0.575 0.605 0.865 0.895 ;
      RECT 6.815 0.665 7.105 0.730 ;
      RECT 8.945 0.665 9.105 1.055 ;
      RECT 9.725 0.665 9.885 1.055 ;
      RECT 12.095 0.665 12.385 0.730 ;
      RECT 0.640 0.895 0.800 3.560 ;
      RECT 8.240 1.040 8.560 1.330 ;
      RECT 10.640 1.040 10.960 1.330 ;
      RECT 8.895 1.055 9.155 1.315 ;
      RECT 9.675 1.055 9.935 1.315 ;
      RECT 8.255 1.560 8.545 1.625 ;
      RECT 9.930 1.575 10.190 1.625 ;
      RECT 8.255 1.625 10.190 1.785 ;
      RECT 8.255 1.785 8.545 1.850 ;
      RECT 9.930 1.785 10.190 1.835 ;
      RECT 4.895 1.965 5.185 2.030 ;
      RECT 7.085 1.980 7.345 2.030 ;
      RECT 7.595 1.980 7.855 2.030 ;
      RECT 11.125 1.980 11.385 2.030 ;
      RECT 11.635 1.980 11.895 2.030 ;
      RECT 4.895 2.030 13.440 2.190 ;
      RECT 4.895 2.190 5.185 2.255 ;
      RECT 7.085 2.190 7.345 2.240 ;
      RECT 7.595 2.190 7.855 2.240 ;
      RECT 11.125 2.190 11.385 2.240 ;
      RECT 11.635 2.190 11.895 2.240 ;
      RECT 10.655 2.370 10.945 2.435 ;
      RECT 8.640 2.385 8.900 2.435 ;
      RECT 8.640 2.435 10.945 2.595 ;
      RECT 8.640 2.595 8.900 2.645 ;
      RECT 10.655 2.595 10.945 2.660 ;
      RECT 6.800 2.870 7.120 3.160 ;
      RECT 8.240 2.870 8.560 3.160 ;
      RECT 10.640 2.870 10.960 3.160 ;
      RECT 12.080 2.870 12.400 3.160 ;
      RECT 7.340 2.885 7.600 3.145 ;
      RECT 9.285 2.885 9.545 3.145 ;
      RECT 11.380 2.885 11.640 3.145 ;
      RECT 12.675 2.885 12.935 3.145 ;
      RECT 7.390 3.145 7.550 3.560 ;
      RECT 9.335 3.145 9.495 3.560 ;
      RECT 11.430 3.145 11.590 3.560 ;
      RECT 12.725 3.145 12.885 3.560 ;
      RECT 0.000 3.560 13.440 4.000 ;
      RECT 0.640 4.000 0.800 6.665 ;
      RECT 3.070 4.000 3.230 4.750 ;
      RECT 4.710 4.000 4.870 4.750 ;
      RECT 5.275 4.000 5.435 4.750 ;
      RECT 10.750 4.000 10.910 4.495 ;
      RECT 11.315 4.000 11.475 4.495 ;
      RECT 10.160 4.480 10.480 4.770 ;
      RECT 10.700 4.495 10.960 4.755 ;
      RECT 11.265 4.495 11.525 4.755 ;
      RECT 2.480 4.735 2.800 5.025 ;
      RECT 3.920 4.735 4.240 5.025 ;
      RECT 3.020 4.750 3.280 5.010 ;
      RECT 4.660 4.750 4.920 5.010 ;
      RECT 5.225 4.750 5.485 5.010 ;
      RECT 9.215 4.950 9.505 5.015 ;
      RECT 10.445 4.965 10.705 5.015 ;
      RECT 9.215 5.015 10.705 5.175 ;
      RECT 9.215 5.175 9.505 5.240 ;
      RECT 10.445 5.175 10.705 5.225 ;
      RECT 4.895 5.355 5.185 5.420 ;
      RECT 4.405 5.370 4.665 5.420 ;
      RECT 3.935 5.405 4.225 5.470 ;
      RECT 10.175 5.405 10.465 5.470 ;
      RECT 2.765 5.420 3.025 5.470 ;
      RECT 4.405 5.420 5.185 5.580 ;
      RECT 11.485 5.420 11.745 5.470 ;
      RECT 2.765 5.470 4.225 5.630 ;
      RECT 10.175 5.470 11.745 5.630 ;
      RECT 4.405 5.580 4.665 5.630 ;
      RECT 4.895 5.580 5.185 5.645 ;
      RECT 2.765 5.630 3.025 5.680 ;
      RECT 3.935 5.630 4.225 5.695 ;
      RECT 10.175 5.630 10.465 5.695 ;
      RECT 11.485 5.630 11.745 5.680 ;
      RECT 10.955 5.825 11.215 5.875 ;
      RECT 1.920 5.875 13.230 6.035 ;
      RECT 2.560 6.035 2.720 6.280 ;
      RECT 7.310 6.035 7.470 7.120 ;
      RECT 7.790 6.035 7.950 7.120 ;
      RECT 8.270 6.035 8.430 7.120 ;
      RECT 10.955 6.035 11.215 6.085 ;
      RECT 13.070 6.035 13.230 7.120 ;
      RECT 2.495 6.280 2.785 6.570 ;
      RECT 3.920 6.280 4.240 6.570 ;
      RECT 10.160 6.280 10.480 6.570 ;
      RECT 12.080 6.280 12.400 6.570 ;
      RECT 3.020 6.295 3.280 6.555 ;
      RECT 4.660 6.295 4.920 6.555 ;
      RECT 10.700 6.295 10.960 6.555 ;
      RECT 3.070 6.555 3.230 7.175 ;
      RECT 4.710 6.555 4.870 7.340 ;
      RECT 10.750 6.555 10.910 7.175 ;
      RECT 0.575 6.665 0.865 6.955 ;
      RECT 1.055 7.165 1.345 7.340 ;
      RECT 3.020 7.175 3.280 7.340 ;
      RECT 10.700 7.175 10.960 7.340 ;
      RECT 0.000 7.340 13.440 7.780 ;
      RECT 1.055 7.780 1.345 7.955 ;
      RECT 2.510 7.780 2.770 7.945 ;
      RECT 4.030 7.780 4.190 8.565 ;
      RECT 8.270 7.780 8.530 7.945 ;
      RECT 2.560 7.945 2.720 8.565 ;
      RECT 8.320 7.945 8.480 8.565 ;
      RECT 9.230 8.000 9.390 9.085 ;
      RECT 9.710 8.000 9.870 9.085 ;
      RECT 10.190 8.000 10.350 9.085 ;
      RECT 10.670 8.000 10.830 9.085 ;
      RECT 11.150 8.000 11.310 9.085 ;
      RECT 11.630 8.000 11.790 9.085 ;
      RECT 13.070 8.000 13.230 9.085 ;
      RECT 0.575 8.165 0.865 8.455 ;
      RECT 0.640 8.455 0.800 11.120 ;
      RECT 3.440 8.550 3.760 8.840 ;
      RECT 6.800 8.550 7.120 8.840 ;
      RECT 2.510 8.565 2.770 8.825 ;
      RECT 3.980 8.565 4.240 8.825 ;
      RECT 4.910 8.565 5.170 8.825 ;
      RECT 8.270 8.565 8.530 8.825 ;
      RECT 4.960 8.825 5.120 9.020 ;
      RECT 4.895 9.020 5.185 9.085 ;
      RECT 7.815 9.035 8.075 9.085 ;
      RECT 1.920 9.085 13.230 9.245 ;
      RECT 4.895 9.245 5.185 9.310 ;
      RECT 7.815 9.245 8.075 9.295 ;
      RECT 2.495 9.425 2.785 9.490 ;
      RECT 8.255 9.425 8.545 9.490 ;
      RECT 2.965 9.440 3.225 9.490 ;
      RECT 7.335 9.440 7.595 9.490 ;
      RECT 3.455 9.475 3.745 9.540 ;
      RECT 2.495 9.490 3.225 9.650 ;
      RECT 4.350 9.490 4.610 9.540 ;
      RECT 7.335 9.490 8.545 9.650 ;
      RECT 3.455 9.540 4.610 9.700 ;
      RECT 2.495 9.650 2.785 9.715 ;
      RECT 2.965 9.650 3.225 9.700 ;
      RECT 7.335 9.650 7.595 9.700 ;
      RECT 8.255 9.650 8.545 9.715 ;
      RECT 3.455 9.700 3.745 9.765 ;
      RECT 4.350 9.700 4.610 9.750 ;
      RECT 3.440 10.095 3.760 10.385 ;
      RECT 4.880 10.095 5.200 10.385 ;
      RECT 2.510 10.110 2.770 10.370 ;
      RECT 3.980 10.110 4.240 10.370 ;
      RECT 5.475 10.110 5.735 10.370 ;
      RECT 2.560 10.370 2.720 11.120 ;
      RECT 4.030 10.370 4.190 11.120 ;
      RECT 5.525 10.370 5.685 11.120 ;
      RECT 0.000 11.120 13.440 11.560 ;
      RECT 0.640 11.560 0.800 14.225 ;
      RECT 3.070 11.560 3.230 12.310 ;
      RECT 4.710 11.560 4.870 12.310 ;
      RECT 5.275 11.560 5.435 12.310 ;
      RECT 2.480 12.295 2.800 12.585 ;
      RECT 3.920 12.295 4.240 12.585 ;
      RECT 3.020 12.310 3.280 12.570 ;
      RECT 4.660 12.310 4.920 12.570 ;
      RECT 5.225 12.310 5.485 12.570 ;
      RECT 4.895 12.915 5.185 12.980 ;
      RECT 4.405 12.930 4.665 12.980 ;
      RECT 3.935 12.965 4.225 13.030 ;
      RECT 2.765 12.980 3.025 13.030 ;
      RECT 4.405 12.980 5.185 13.140 ;
      RECT 2.765 13.030 4.225 13.190 ;
      RECT 4.405 13.140 4.665 13.190 ;
      RECT 4.895 13.140 5.185 13.205 ;
      RECT 2.765 13.190 3.025 13.240 ;
      RECT 3.935 13.190 4.225 13.255 ;
      RECT 11.475 13.385 11.735 13.435 ;
      RECT 1.920 13.435 13.230 13.595 ;
      RECT 2.560 13.595 2.720 13.840 ;
      RECT 6.350 13.595 6.510 14.680 ;
      RECT 6.830 13.595 6.990 14.680 ;
      RECT 7.310 13.595 7.470 14.680 ;
      RECT 7.790 13.595 7.950 14.680 ;
      RECT 8.270 13.595 8.430 14.680 ;
      RECT 8.750 13.595 8.910 14.680 ;
      RECT 9.230 13.595 9.390 14.680 ;
      RECT 9.710 13.595 9.870 14.680 ;
      RECT 10.190 13.595 10.350 14.680 ;
      RECT 10.670 13.595 10.830 14.680 ;
      RECT 11.475 13.595 11.735 13.645 ;
      RECT 13.070 13.595 13.230 14.680 ;
      RECT 2.495 13.840 2.785 14.130 ;
      RECT 3.920 13.840 4.240 14.130 ;
      RECT 12.080 13.840 12.400 14.130 ;
      RECT 3.020 13.855 3.280 14.115 ;
      RECT 4.660 13.855 4.920 14.115 ;
      RECT 11.220 13.855 11.480 14.115 ;
      RECT 3.070 14.115 3.230 14.735 ;
      RECT 4.710 14.115 4.870 14.900 ;
      RECT 11.270 14.115 11.430 14.735 ;
      RECT 0.575 14.225 0.865 14.515 ;
      RECT 1.055 14.725 1.345 14.900 ;
      RECT 3.020 14.735 3.280 14.900 ;
      RECT 11.220 14.735 11.480 14.900 ;
      RECT 0.000 14.900 13.440 15.340 ;
    LAYER Via1 ;
      RECT 1.105 0.155 1.295 0.345 ;
      RECT 6.865 0.490 7.055 0.680 ;
      RECT 12.145 0.490 12.335 0.680 ;
      RECT 0.625 0.655 0.815 0.845 ;
      RECT 8.305 1.090 8.495 1.280 ;
      RECT 10.705 1.090 10.895 1.280 ;
      RECT 8.305 1.610 8.495 1.800 ;
      RECT 4.945 2.015 5.135 2.205 ;
      RECT 10.705 2.420 10.895 2.610 ;
      RECT 6.865 2.920 7.055 3.110 ;
      RECT 8.305 2.920 8.495 3.110 ;
      RECT 10.705 2.920 10.895 3.110 ;
      RECT 12.145 2.920 12.335 3.110 ;
      RECT 10.225 4.530 10.415 4.720 ;
      RECT 2.545 4.785 2.735 4.975 ;
      RECT 3.985 4.785 4.175 4.975 ;
      RECT 9.265 5.000 9.455 5.190 ;
      RECT 4.945 5.405 5.135 5.595 ;
      RECT 3.985 5.455 4.175 5.645 ;
      RECT 10.225 5.455 10.415 5.645 ;
      RECT 2.545 6.330 2.735 6.520 ;
      RECT 3.985 6.330 4.175 6.520 ;
      RECT 10.225 6.330 10.415 6.520 ;
      RECT 12.145 6.330 12.335 6.520 ;
      RECT 0.625 6.715 0.815 6.905 ;
      RECT 1.105 7.215 1.295 7.405 ;
      RECT 1.105 7.715 1.295 7.905 ;
      RECT 0.625 8.215 0.815 8.405 ;
      RECT 3.505 8.600 3.695 8.790 ;
      RECT 6.865 8.600 7.055 8.790 ;
      RECT 4.945 9.070 5.135 9.260 ;
      RECT 2.545 9.475 2.735 9.665 ;
      RECT 8.305 9.475 8.495 9.665 ;
      RECT 3.505 9.525 3.695 9.715 ;
      RECT 3.505 10.145 3.695 10.335 ;
      RECT 4.945 10.145 5.135 10.335 ;
      RECT 2.545 12.345 2.735 12.535 ;
      RECT 3.985 12.345 4.175 12.535 ;
      RECT 4.945 12.965 5.135 13.155 ;
      RECT 3.985 13.015 4.175 13.205 ;
      RECT 2.545 13.890 2.735 14.080 ;
      RECT 3.985 13.890 4.175 14.080 ;
      RECT 12.145 13.890 12.335 14.080 ;
      RECT 0.625 14.275 0.815 14.465 ;
      RECT 1.105 14.775 1.295 14.965 ;
    LAYER Metal2 ;
      RECT 6.815 0.440 7.105 0.730 ;
      RECT 12.095 0.440 12.385 0.730 ;
      RECT 6.860 0.730 7.060 2.870 ;
      RECT 12.140 0.730 12.340 2.870 ;
      RECT 6.815 2.870 7.105 3.160 ;
      RECT 12.095 2.870 12.385 3.160 ;
      RECT 6.860 3.160 7.060 8.550 ;
      RECT 12.140 3.160 12.340 6.280 ;
      RECT 10.175 4.480 10.465 4.770 ;
      RECT 2.495 4.735 2.785 5.025 ;
      RECT 3.935 4.735 4.225 5.025 ;
      RECT 10.220 4.770 10.420 5.405 ;
      RECT 2.540 5.025 2.740 6.280 ;
      RECT 3.980 5.025 4.180 5.405 ;
      RECT 3.935 5.405 4.225 5.695 ;
      RECT 10.175 5.405 10.465 5.695 ;
      RECT 3.980 5.695 4.180 6.280 ;
      RECT 10.220 5.695 10.420 6.280 ;
      RECT 2.495 6.280 2.785 6.570 ;
      RECT 3.935 6.280 4.225 6.570 ;
      RECT 10.175 6.280 10.465 6.570 ;
      RECT 12.095 6.280 12.385 6.570 ;
      RECT 2.540 6.570 2.740 9.425 ;
      RECT 12.140 6.570 12.340 13.840 ;
      RECT 3.455 8.550 3.745 8.840 ;
      RECT 6.815 8.550 7.105 8.840 ;
      RECT 3.500 8.840 3.700 9.475 ;
      RECT 6.860 8.840 7.060 11.340 ;
      RECT 4.895 9.020 5.185 9.310 ;
      RECT 4.940 9.310 5.140 10.095 ;
      RECT 2.495 9.425 2.785 9.715 ;
      RECT 3.455 9.475 3.745 9.765 ;
      RECT 3.500 9.765 3.700 10.095 ;
      RECT 3.455 10.095 3.745 10.385 ;
      RECT 4.895 10.095 5.185 10.385 ;
      RECT 4.940 10.385 5.140 12.915 ;
      RECT 2.495 12.295 2.785 12.585 ;
      RECT 3.935 12.295 4.225 12.585 ;
      RECT 2.540 12.585 2.740 13.840 ;
      RECT 3.980 12.585 4.180 12.965 ;
      RECT 4.895 12.915 5.185 13.205 ;
      RECT 3.935 12.965 4.225 13.255 ;
      RECT 3.980 13.255 4.180 13.840 ;
      RECT 2.495 13.840 2.785 14.130 ;
      RECT 3.935 13.840 4.225 14.130 ;
      RECT 12.095 13.840 12.385 14.130 ;
      RECT 2.540 14.130 2.740 15.120 ;
      RECT 12.140 14.130 12.340 15.120 ;
  END
END rl_and2

MACRO rl_or2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_or2 0.000 0.000 ;
  SIZE 13.440 BY 15.120 ;
  SYMMETRY Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.255 5.405 8.545 5.695 ;
        RECT 8.300 5.695 8.500 6.525 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 8.595 8.500 9.425 ;
        RECT 8.255 9.425 8.545 9.715 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.000 5.140 1.965 ;
        RECT 4.895 1.965 5.185 2.255 ;
        RECT 4.940 2.255 5.140 5.355 ;
        RECT 4.895 5.355 5.185 5.645 ;
    END
  END CLK
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 0.000 10.900 1.040 ;
        RECT 10.655 1.040 10.945 1.330 ;
        RECT 10.700 1.330 10.900 2.370 ;
        RECT 10.655 2.370 10.945 2.660 ;
        RECT 10.700 2.660 10.900 2.870 ;
        RECT 10.655 2.870 10.945 3.160 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 0.000 8.500 1.040 ;
        RECT 8.255 1.040 8.545 1.330 ;
        RECT 8.300 1.330 8.500 1.560 ;
        RECT 8.255 1.560 8.545 1.850 ;
        RECT 8.300 1.850 8.500 2.870 ;
        RECT 8.255 2.870 8.545 3.160 ;
    END
  END OUTB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 0.605 ;
        RECT 0.575 0.605 0.865 0.895 ;
        RECT 0.620 0.895 0.820 6.665 ;
        RECT 0.575 6.665 0.865 6.955 ;
        RECT 0.620 6.955 0.820 8.165 ;
        RECT 0.575 8.165 0.865 8.455 ;
        RECT 0.620 8.455 0.820 14.225 ;
        RECT 0.575 14.225 0.865 14.515 ;
        RECT 0.620 14.515 0.820 15.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.000 1.300 0.105 ;
        RECT 1.055 0.105 1.345 0.395 ;
        RECT 1.100 0.395 1.300 7.165 ;
        RECT 1.055 7.165 1.345 7.455 ;
        RECT 1.100 7.455 1.300 7.665 ;
        RECT 1.055 7.665 1.345 7.955 ;
        RECT 1.100 7.955 1.300 14.725 ;
        RECT 1.055 14.725 1.345 15.015 ;
        RECT 1.100 15.015 1.300 15.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.220 13.440 0.220 ;
      RECT 1.055 0.220 1.345 0.395 ;
      RECT 9.285 0.220 9.545 0.385 ;
      RECT 6.815 0.440 7.105 0.505 ;
      RECT 12.095 0.440 12.385 0.505 ;
      RECT 6.815 0.505 9.105 0.665 ;
      RECT 9.725 0.505 12.385 0.665 ;
      RECT 0.575 0.605 0.865 0.895 ;
      RECT 6.815 0.665 7.105 0.730 ;
      RECT 8.945 0.665 9.105 1.055 ;
      RECT 9.725 0.665 9.885 1.055 ;
      RECT 12.095 0.665 12.385 0.730 ;
      RECT 0.640 0.895 0.800 3.560 ;
      RECT 8.240 1.040 8.560 1.330 ;
      RECT 10.640 1.040 10.960 1.330 ;
      RECT 8.895 1.055 9.155 1.315 ;
      RECT 9.675 1.055 9.935 1.315 ;
      RECT 8.255 1.560 8.545 1.625 ;
      RECT 9.930 1.575 10.190 1.625 ;
      RECT 8.255 1.625 10.190 1.785 ;
      RECT 8.255 1.785 8.545 1.850 ;
      RECT 9.930 1.785 10.190 1.835 ;
      RECT 4.895 1.965 5.185 2.030 ;
      RECT 7.085 1.980 7.345 2.030 ;
      RECT 7.595 1.980 7.855 2.030 ;
      RECT 11.125 1.980 11.385 2.030 ;
      RECT 11.635 1.980 11.895 2.030 ;
      RECT 4.895 2.030 13.440 2.190 ;
      RECT 4.895 2.190 5.185 2.255 ;
      RECT 7.085 2.190 7.345 2.240 ;
      RECT 7.595 2.190 7.855 2.240 ;
      RECT 11.125 2.190 11.385 2.240 ;
      RECT 11.635 2.190 11.895 2.240 ;
      RECT 10.655 2.370 10.945 2.435 ;
      RECT 8.640 2.385 8.900 2.435 ;
      RECT 8.640 2.435 10.945 2.595 ;
      RECT 8.640 2.595 8.900 2.645 ;
      RECT 10.655 2.595 10.945 2.660 ;
      RECT 6.800 2.870 7.120 3.160 ;
      RECT 8.240 2.870 8.560 3.160 ;
      RECT 10.640 2.870 10.960 3.160 ;
      RECT 12.080 2.870 12.400 3.160 ;
      RECT 7.340 2.885 7.600 3.145 ;
      RECT 9.285 2.885 9.545 3.145 ;
      RECT 11.380 2.885 11.640 3.145 ;
      RECT 12.675 2.885 12.935 3.145 ;
      RECT 7.390 3.145 7.550 3.560 ;
      RECT 9.335 3.145 9.495 3.560 ;
      RECT 11.430 3.145 11.590 3.560 ;
      RECT 12.725 3.145 12.885 3.560 ;
      RECT 0.000 3.560 13.440 4.000 ;
      RECT 0.640 4.000 0.800 6.665 ;
      RECT 3.070 4.000 3.230 4.750 ;
      RECT 4.710 4.000 4.870 4.750 ;
      RECT 5.275 4.000 5.435 4.750 ;
      RECT 2.480 4.735 2.800 5.025 ;
      RECT 3.920 4.735 4.240 5.025 ;
      RECT 3.020 4.750 3.280 5.010 ;
      RECT 4.660 4.750 4.920 5.010 ;
      RECT 5.225 4.750 5.485 5.010 ;
      RECT 4.895 5.355 5.185 5.420 ;
      RECT 4.405 5.370 4.665 5.420 ;
      RECT 3.935 5.405 4.225 5.470 ;
      RECT 8.255 5.405 8.545 5.470 ;
      RECT 2.765 5.420 3.025 5.470 ;
      RECT 4.405 5.420 5.185 5.580 ;
      RECT 7.335 5.420 7.595 5.470 ;
      RECT 2.765 5.470 4.225 5.630 ;
      RECT 7.335 5.470 8.545 5.630 ;
      RECT 4.405 5.580 4.665 5.630 ;
      RECT 4.895 5.580 5.185 5.645 ;
      RECT 2.765 5.630 3.025 5.680 ;
      RECT 3.935 5.630 4.225 5.695 ;
      RECT 7.335 5.630 7.595 5.680 ;
      RECT 8.255 5.630 8.545 5.695 ;
      RECT 7.815 5.825 8.075 5.875 ;
      RECT 1.920 5.875 13.230 6.035 ;
      RECT 2.560 6.035 2.720 6.280 ;
      RECT 7.815 6.035 8.075 6.085 ;
      RECT 9.230 6.035 9.390 7.120 ;
      RECT 9.710 6.035 9.870 7.120 ;
      RECT 10.190 6.035 10.350 7.120 ;
      RECT 10.670 6.035 10.830 7.120 ;
      RECT 11.150 6.035 11.310 7.120 ;
      RECT 11.630 6.035 11.790 7.120 ;
      RECT 13.070 6.035 13.230 7.120 ;
      RECT 2.495 6.280 2.785 6.570 ;
      RECT 3.920 6.280 4.240 6.570 ;
      RECT 6.800 6.280 7.120 6.570 ;
      RECT 3.020 6.295 3.280 6.555 ;
      RECT 4.660 6.295 4.920 6.555 ;
      RECT 8.270 6.295 8.530 6.555 ;
      RECT 3.070 6.555 3.230 7.175 ;
      RECT 4.710 6.555 4.870 7.340 ;
      RECT 8.320 6.555 8.480 7.175 ;
      RECT 0.575 6.665 0.865 6.955 ;
      RECT 1.055 7.165 1.345 7.340 ;
      RECT 3.020 7.175 3.280 7.340 ;
      RECT 8.270 7.175 8.530 7.340 ;
      RECT 0.000 7.340 13.440 7.780 ;
      RECT 1.055 7.780 1.345 7.955 ;
      RECT 2.510 7.780 2.770 7.945 ;
      RECT 4.030 7.780 4.190 8.565 ;
      RECT 8.270 7.780 8.530 7.945 ;
      RECT 2.560 7.945 2.720 8.565 ;
      RECT 8.320 7.945 8.480 8.565 ;
      RECT 9.230 8.000 9.390 9.085 ;
      RECT 9.710 8.000 9.870 9.085 ;
      RECT 10.190 8.000 10.350 9.085 ;
      RECT 10.670 8.000 10.830 9.085 ;
      RECT 11.150 8.000 11.310 9.085 ;
      RECT 11.630 8.000 11.790 9.085 ;
      RECT 13.070 8.000 13.230 9.085 ;
      RECT 0.575 8.165 0.865 8.455 ;
      RECT 0.640 8.455 0.800 11.120 ;
      RECT 3.440 8.550 3.760 8.840 ;
      RECT 6.800 8.550 7.120 8.840 ;
      RECT 2.510 8.565 2.770 8.825 ;
      RECT 3.980 8.565 4.240 8.825 ;
      RECT 4.910 8.565 5.170 8.825 ;
      RECT 8.270 8.565 8.530 8.825 ;
      RECT 4.960 8.825 5.120 9.020 ;
      RECT 4.895 9.020 5.185 9.085 ;
      RECT 7.815 9.035 8.075 9.085 ;
      RECT 1.920 9.085 13.230 9.245 ;
      RECT 4.895 9.245 5.185 9.310 ;
      RECT 7.815 9.245 8.075 9.295 ;
      RECT 2.495 9.425 2.785 9.490 ;
      RECT 8.255 9.425 8.545 9.490 ;
      RECT 2.965 9.440 3.225 9.490 ;
      RECT 7.335 9.440 7.595 9.490 ;
      RECT 3.455 9.475 3.745 9.540 ;
      RECT 2.495 9.490 3.225 9.650 ;
      RECT 4.350 9.490 4.610 9.540 ;
      RECT 7.335 9.490 8.545 9.650 ;
      RECT 3.455 9.540 4.610 9.700 ;
      RECT 2.495 9.650 2.785 9.715 ;
      RECT 2.965 9.650 3.225 9.700 ;
      RECT 7.335 9.650 7.595 9.700 ;
      RECT 8.255 9.650 8.545 9.715 ;
      RECT 3.455 9.700 3.745 9.765 ;
      RECT 4.350 9.700 4.610 9.750 ;
      RECT 3.440 10.095 3.760 10.385 ;
      RECT 4.880 10.095 5.200 10.385 ;
      RECT 2.510 10.110 2.770 10.370 ;
      RECT 3.980 10.110 4.240 10.370 ;
      RECT 5.475 10.110 5.735 10.370 ;
      RECT 2.560 10.370 2.720 11.120 ;
      RECT 4.030 10.370 4.190 11.120 ;
      RECT 5.525 10.370 5.685 11.120 ;
      RECT 0.000 11.120 13.440 11.560 ;
      RECT 0.640 11.560 0.800 14.225 ;
      RECT 3.070 11.560 3.230 12.310 ;
      RECT 4.710 11.560 4.870 12.310 ;
      RECT 5.275 11.560 5.435 12.310 ;
      RECT 2.480 12.295 2.800 12.585 ;
      RECT 3.920 12.295 4.240 12.585 ;
      RECT 3.020 12.310 3.280 12.570 ;
      RECT 4.660 12.310 4.920 12.570 ;
      RECT 5.225 12.310 5.485 12.570 ;
      RECT 4.895 12.915 5.185 12.980 ;
      RECT 4.405 12.930 4.665 12.980 ;
      RECT 3.935 12.965 4.225 13.030 ;
      RECT 2.765 12.980 3.025 13.030 ;
      RECT 4.405 12.980 5.185 13.140 ;
      RECT 2.765 13.030 4.225 13.190 ;
      RECT 4.405 13.140 4.665 13.190 ;
      RECT 4.895 13.140 5.185 13.205 ;
      RECT 2.765 13.190 3.025 13.240 ;
      RECT 3.935 13.190 4.225 13.255 ;
      RECT 11.475 13.385 11.735 13.435 ;
      RECT 1.920 13.435 13.230 13.595 ;
      RECT 2.560 13.595 2.720 13.840 ;
      RECT 6.350 13.595 6.510 14.680 ;
      RECT 6.830 13.595 6.990 14.680 ;
      RECT 7.310 13.595 7.470 14.680 ;
      RECT 7.790 13.595 7.950 14.680 ;
      RECT 8.270 13.595 8.430 14.680 ;
      RECT 8.750 13.595 8.910 14.680 ;
      RECT 9.230 13.595 9.390 14.680 ;
      RECT 9.710 13.595 9.870 14.680 ;
      RECT 10.190 13.595 10.350 14.680 ;
      RECT 10.670 13.595 10.830 14.680 ;
      RECT 11.475 13.595 11.735 13.645 ;
      RECT 13.070 13.595 13.230 14.680 ;
      RECT 2.495 13.840 2.785 14.130 ;
      RECT 3.920 13.840 4.240 14.130 ;
      RECT 12.080 13.840 12.400 14.130 ;
      RECT 3.020 13.855 3.280 14.115 ;
      RECT 4.660 13.855 4.920 14.115 ;
      RECT 11.220 13.855 11.480 14.115 ;
      RECT 3.070 14.115 3.230 14.735 ;
      RECT 4.710 14.115 4.870 14.900 ;
      RECT 11.270 14.115 11.430 14.735 ;
      RECT 0.575 14.225 0.865 14.515 ;
      RECT 1.055 14.725 1.345 14.900 ;
      RECT 3.020 14.735 3.280 14.900 ;
      RECT 11.220 14.735 11.480 14.900 ;
      RECT 0.000 14.900 13.440 15.340 ;
    LAYER Via1 ;
      RECT 1.105 0.155 1.295 0.345 ;
      RECT 6.865 0.490 7.055 0.680 ;
      RECT 12.145 0.490 12.335 0.680 ;
      RECT 0.625 0.655 0.815 0.845 ;
      RECT 8.305 1.090 8.495 1.280 ;
      RECT 10.705 1.090 10.895 1.280 ;
      RECT 8.305 1.610 8.495 1.800 ;
      RECT 4.945 2.015 5.135 2.205 ;
      RECT 10.705 2.420 10.895 2.610 ;
      RECT 6.865 2.920 7.055 3.110 ;
      RECT 8.305 2.920 8.495 3.110 ;
      RECT 10.705 2.920 10.895 3.110 ;
      RECT 12.145 2.920 12.335 3.110 ;
      RECT 2.545 4.785 2.735 4.975 ;
      RECT 3.985 4.785 4.175 4.975 ;
      RECT 4.945 5.405 5.135 5.595 ;
      RECT 3.985 5.455 4.175 5.645 ;
      RECT 8.305 5.455 8.495 5.645 ;
      RECT 2.545 6.330 2.735 6.520 ;
      RECT 3.985 6.330 4.175 6.520 ;
      RECT 6.865 6.330 7.055 6.520 ;
      RECT 0.625 6.715 0.815 6.905 ;
      RECT 1.105 7.215 1.295 7.405 ;
      RECT 1.105 7.715 1.295 7.905 ;
      RECT 0.625 8.215 0.815 8.405 ;
      RECT 3.505 8.600 3.695 8.790 ;
      RECT 6.865 8.600 7.055 8.790 ;
      RECT 4.945 9.070 5.135 9.260 ;
      RECT 2.545 9.475 2.735 9.665 ;
      RECT 8.305 9.475 8.495 9.665 ;
      RECT 3.505 9.525 3.695 9.715 ;
      RECT 3.505 10.145 3.695 10.335 ;
      RECT 4.945 10.145 5.135 10.335 ;
      RECT 2.545 12.345 2.735 12.535 ;
      RECT 3.985 12.345 4.175 12.535 ;
      RECT 4.945 12.965 5.135 13.155 ;
      RECT 3.985 13.015 4.175 13.205 ;
      RECT 2.545 13.890 2.735 14.080 ;
      RECT 3.985 13.890 4.175 14.080 ;
      RECT 12.145 13.890 12.335 14.080 ;
      RECT 0.625 14.275 0.815 14.465 ;
      RECT 1.105 14.775 1.295 14.965 ;
    LAYER Metal2 ;
      RECT 6.815 0.440 7.105 0.730 ;
      RECT 12.095 0.440 12.385 0.730 ;
      RECT 6.860 0.730 7.060 2.870 ;
      RECT 12.140 0.730 12.340 2.870 ;
      RECT 6.815 2.870 7.105 3.160 ;
      RECT 12.095 2.870 12.385 3.160 ;
      RECT 6.860 3.160 7.060 6.280 ;
      RECT 12.140 3.160 12.340 13.840 ;
      RECT 2.495 4.735 2.785 5.025 ;
      RECT 3.935 4.735 4.225 5.025 ;
      RECT 2.540 5.025 2.740 6.280 ;
      RECT 3.980 5.025 4.180 5.405 ;
      RECT 3.935 5.405 4.225 5.695 ;
      RECT 3.980 5.695 4.180 6.280 ;
      RECT 2.495 6.280 2.785 6.570 ;
      RECT 3.935 6.280 4.225 6.570 ;
      RECT 6.815 6.280 7.105 6.570 ;
      RECT 2.540 6.570 2.740 9.425 ;
      RECT 6.860 6.570 7.060 8.550 ;
      RECT 3.455 8.550 3.745 8.840 ;
      RECT 6.815 8.550 7.105 8.840 ;
      RECT 3.500 8.840 3.700 9.475 ;
      RECT 6.860 8.840 7.060 11.340 ;
      RECT 4.895 9.020 5.185 9.310 ;
      RECT 4.940 9.310 5.140 10.095 ;
      RECT 2.495 9.425 2.785 9.715 ;
      RECT 3.455 9.475 3.745 9.765 ;
      RECT 3.500 9.765 3.700 10.095 ;
      RECT 3.455 10.095 3.745 10.385 ;
      RECT 4.895 10.095 5.185 10.385 ;
      RECT 4.940 10.385 5.140 12.915 ;
      RECT 2.495 12.295 2.785 12.585 ;
      RECT 3.935 12.295 4.225 12.585 ;
      RECT 2.540 12.585 2.740 13.840 ;
      RECT 3.980 12.585 4.180 12.965 ;
      RECT 4.895 12.915 5.185 13.205 ;
      RECT 3.935 12.965 4.225 13.255 ;
      RECT 3.980 13.255 4.180 13.840 ;
      RECT 2.495 13.840 2.785 14.130 ;
      RECT 3.935 13.840 4.225 14.130 ;
      RECT 12.095 13.840 12.385 14.130 ;
      RECT 2.540 14.130 2.740 15.120 ;
      RECT 12.140 14.130 12.340 15.120 ;
  END
END rl_or2
END LIBRARY
