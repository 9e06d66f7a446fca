VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE omsticks_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END omsticks_slice

SITE omsticks_row
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 3.780 ;
END omsticks_row

MACRO om_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_1 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.575 0.660 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 1.695 2.520 1.955 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 1.745 2.780 1.905 3.560 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 1.745 0.220 1.905 1.055 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
        RECT 1.695 1.055 1.955 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.055 2.580 1.315 ;
        RECT 2.370 1.315 2.530 2.520 ;
        RECT 2.320 2.520 2.580 2.780 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.185 1.055 1.445 1.315 ;
      RECT 1.235 1.315 1.395 1.575 ;
      RECT 1.235 1.575 1.555 1.835 ;
      RECT 1.235 1.835 1.395 2.520 ;
      RECT 1.185 2.520 1.445 2.780 ;
  END
END om_buf_1

MACRO om_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_2 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.575 0.660 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 1.695 2.520 1.955 2.780 ;
        RECT 2.995 2.520 3.255 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 1.745 2.780 1.905 3.560 ;
        RECT 3.045 2.780 3.205 3.560 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 1.745 0.220 1.905 1.055 ;
        RECT 3.045 0.220 3.205 1.055 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
        RECT 1.695 1.055 1.955 1.315 ;
        RECT 2.995 1.055 3.255 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 1.055 2.605 1.315 ;
        RECT 2.395 1.315 2.555 2.520 ;
        RECT 2.345 2.520 2.605 2.780 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.185 1.055 1.445 1.315 ;
      RECT 1.235 1.315 1.395 1.575 ;
      RECT 1.235 1.575 1.555 1.835 ;
      RECT 1.235 1.835 1.395 2.520 ;
      RECT 1.185 2.520 1.445 2.780 ;
  END
END om_buf_2

MACRO om_buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_4 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.575 0.660 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 1.695 2.520 1.955 2.780 ;
        RECT 3.025 2.520 3.285 2.780 ;
        RECT 4.355 2.520 4.615 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 1.745 2.780 1.905 3.560 ;
        RECT 3.075 2.780 3.235 3.560 ;
        RECT 4.405 2.780 4.565 3.560 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 5.280 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 1.745 0.220 1.905 1.055 ;
        RECT 3.075 0.220 3.235 1.055 ;
        RECT 4.405 0.220 4.565 1.055 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
        RECT 1.695 1.055 1.955 1.315 ;
        RECT 3.025 1.055 3.285 1.315 ;
        RECT 4.355 1.055 4.615 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 1.055 2.605 1.315 ;
        RECT 3.705 1.055 3.965 1.315 ;
        RECT 2.395 1.315 2.555 1.625 ;
        RECT 3.755 1.315 3.915 1.625 ;
        RECT 2.395 1.625 3.915 1.785 ;
        RECT 2.395 1.785 2.555 2.520 ;
        RECT 3.755 1.785 3.915 2.520 ;
        RECT 2.345 2.520 2.605 2.780 ;
        RECT 3.705 2.520 3.965 2.780 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.185 1.055 1.445 1.315 ;
      RECT 1.235 1.315 1.395 1.575 ;
      RECT 1.235 1.575 1.555 1.835 ;
      RECT 1.235 1.835 1.395 2.520 ;
      RECT 1.185 2.520 1.445 2.780 ;
  END
END om_buf_4

MACRO om_fill_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_fill_1 0.000 0.000 ;
  SIZE 0.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END om_fill_1

MACRO om_fill_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_fill_2 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END om_fill_2

MACRO om_fill_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_fill_4 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END om_fill_4

MACRO om_fill_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_fill_8 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END om_fill_8

MACRO om_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_inv_1 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.575 1.205 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.185 1.055 1.445 1.105 ;
        RECT 1.185 1.105 1.545 1.315 ;
        RECT 1.385 1.315 1.545 2.520 ;
        RECT 1.185 2.520 1.545 2.730 ;
        RECT 1.185 2.730 1.445 2.780 ;
    END
  END Y
END om_inv_1

MACRO om_inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_inv_2 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.575 0.660 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 1.860 2.520 2.120 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 1.910 2.780 2.070 3.560 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 1.910 0.220 2.070 1.055 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
        RECT 1.860 1.055 2.120 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.055 1.470 1.315 ;
        RECT 1.260 1.315 1.420 2.520 ;
        RECT 1.210 2.520 1.470 2.780 ;
    END
  END Y
END om_inv_2

MACRO om_inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_inv_4 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.575 0.660 1.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 1.890 2.520 2.150 2.780 ;
        RECT 3.220 2.520 3.480 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 1.940 2.780 2.100 3.560 ;
        RECT 3.270 2.780 3.430 3.560 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 1.940 0.220 2.100 1.055 ;
        RECT 3.270 0.220 3.430 1.055 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
        RECT 1.890 1.055 2.150 1.315 ;
        RECT 3.220 1.055 3.480 1.315 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.055 1.470 1.315 ;
        RECT 2.570 1.055 2.830 1.315 ;
        RECT 1.260 1.315 1.420 1.625 ;
        RECT 2.620 1.315 2.780 1.625 ;
        RECT 1.260 1.625 2.780 1.785 ;
        RECT 1.260 1.785 1.420 2.520 ;
        RECT 2.620 1.785 2.780 2.520 ;
        RECT 1.210 2.520 1.470 2.780 ;
        RECT 2.570 2.520 2.830 2.780 ;
    END
  END Y
END om_inv_4

MACRO om_pchg
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_pchg 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.270 1.575 0.620 1.835 ;
    END
  END CLK
  PIN PCHB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 1.055 1.790 1.315 ;
        RECT 2.890 1.055 3.150 1.315 ;
        RECT 1.580 1.315 1.740 1.625 ;
        RECT 2.940 1.315 3.100 1.625 ;
        RECT 1.580 1.625 3.100 1.785 ;
        RECT 1.580 1.785 1.740 2.570 ;
        RECT 2.940 1.785 3.100 2.570 ;
        RECT 1.530 2.570 1.790 2.830 ;
        RECT 2.890 2.570 3.150 2.830 ;
    END
  END PCHB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 2.570 1.140 2.620 ;
        RECT 2.210 2.570 2.470 2.830 ;
        RECT 3.540 2.570 3.800 2.830 ;
        RECT 0.365 2.620 1.140 2.780 ;
        RECT 0.365 2.780 0.525 2.960 ;
        RECT 0.880 2.780 1.140 2.830 ;
        RECT 0.930 2.830 1.090 3.010 ;
        RECT 2.260 2.830 2.420 3.560 ;
        RECT 3.590 2.830 3.750 3.560 ;
        RECT 0.315 2.960 0.575 3.010 ;
        RECT 0.315 3.010 1.090 3.170 ;
        RECT 0.315 3.170 0.575 3.220 ;
        RECT 0.930 3.170 1.090 3.560 ;
        RECT 0.365 3.220 0.525 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.315 0.220 1.090 0.335 ;
        RECT 2.260 0.220 2.420 1.055 ;
        RECT 3.590 0.220 3.750 1.055 ;
        RECT 0.315 0.335 0.575 0.385 ;
        RECT 0.930 0.335 1.090 0.565 ;
        RECT 0.365 0.385 0.525 0.565 ;
        RECT 0.365 0.565 1.090 0.725 ;
        RECT 0.930 0.725 1.090 1.055 ;
        RECT 0.880 1.055 1.140 1.315 ;
        RECT 2.210 1.055 2.470 1.315 ;
        RECT 3.540 1.055 3.800 1.315 ;
    END
  END VSS
END om_pchg

MACRO om_tap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_tap 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 0.565 0.525 2.150 ;
        RECT 0.315 2.150 0.575 2.410 ;
        RECT 0.365 2.410 0.525 3.560 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.315 0.220 0.575 0.385 ;
    END
  END VSS
END om_tap

MACRO om_tiehi
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_tiehi 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 2.520 1.595 2.780 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.520 0.615 2.780 ;
        RECT 0.405 2.780 0.565 3.370 ;
        RECT 0.355 3.370 0.615 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 0.405 0.385 0.565 0.955 ;
        RECT 0.355 0.955 0.615 1.215 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.290 0.955 1.550 1.215 ;
      RECT 1.340 1.215 1.500 1.445 ;
      RECT 0.900 1.395 1.160 1.445 ;
      RECT 0.900 1.445 1.500 1.605 ;
      RECT 0.900 1.605 1.160 1.655 ;
  END
END om_tiehi

MACRO om_tielo
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_tielo 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 1.055 1.595 1.315 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.370 0.615 2.630 ;
        RECT 0.405 2.630 0.565 3.070 ;
        RECT 0.355 3.070 0.615 3.330 ;
        RECT 0.405 3.330 0.565 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.355 0.220 0.615 0.385 ;
        RECT 0.405 0.385 0.565 1.055 ;
        RECT 0.355 1.055 0.615 1.315 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.900 1.575 1.160 1.625 ;
      RECT 0.900 1.625 1.500 1.785 ;
      RECT 0.900 1.785 1.160 1.835 ;
      RECT 1.340 1.785 1.500 2.370 ;
      RECT 1.290 2.370 1.550 2.630 ;
  END
END om_tielo

MACRO rl_cdl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_cdl 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.575 2.015 0.865 2.305 ;
        RECT 0.620 2.305 0.820 3.780 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.000 3.220 1.040 ;
        RECT 2.975 1.040 3.265 1.330 ;
        RECT 3.020 1.330 3.220 2.685 ;
        RECT 2.975 2.685 3.265 2.975 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 2.700 0.850 2.960 ;
        RECT 2.060 2.700 2.320 2.960 ;
        RECT 3.555 2.700 3.815 2.960 ;
        RECT 0.640 2.960 0.800 3.560 ;
        RECT 2.110 2.960 2.270 3.560 ;
        RECT 3.605 2.960 3.765 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.590 0.220 0.850 0.385 ;
        RECT 2.110 0.220 2.270 1.055 ;
        RECT 0.640 0.385 0.800 1.055 ;
        RECT 0.590 1.055 0.850 1.315 ;
        RECT 2.060 1.055 2.320 1.315 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.520 1.040 1.840 1.330 ;
      RECT 2.960 1.040 3.280 1.330 ;
      RECT 1.535 1.560 1.825 1.625 ;
      RECT 2.400 1.575 2.660 1.625 ;
      RECT 1.535 1.625 2.660 1.785 ;
      RECT 1.535 1.785 1.825 1.850 ;
      RECT 2.400 1.785 2.660 1.835 ;
      RECT 0.575 2.015 0.865 2.030 ;
      RECT 0.575 2.030 1.190 2.290 ;
      RECT 0.575 2.290 0.865 2.305 ;
      RECT 1.520 2.685 1.840 2.975 ;
      RECT 2.960 2.685 3.280 2.975 ;
    LAYER Via1 ;
      RECT 1.585 1.090 1.775 1.280 ;
      RECT 3.025 1.090 3.215 1.280 ;
      RECT 1.585 1.610 1.775 1.800 ;
      RECT 0.625 2.065 0.815 2.255 ;
      RECT 1.585 2.735 1.775 2.925 ;
      RECT 3.025 2.735 3.215 2.925 ;
    LAYER Metal2 ;
      RECT 1.535 1.040 1.825 1.330 ;
      RECT 1.580 1.330 1.780 1.560 ;
      RECT 1.535 1.560 1.825 1.850 ;
      RECT 1.580 1.850 1.780 2.685 ;
      RECT 1.535 2.685 1.825 2.975 ;
  END
END rl_cdl

MACRO rl_switch
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_switch 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.475 0.780 1.525 ;
        RECT 0.000 1.525 1.920 1.685 ;
        RECT 0.520 1.685 0.780 1.735 ;
    END
  END CLK
  PIN RL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.000 1.300 0.990 ;
        RECT 1.055 0.990 1.345 1.280 ;
        RECT 1.100 1.280 1.300 3.780 ;
    END
  END RL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.180 0.220 0.440 0.385 ;
        RECT 0.230 0.385 0.390 1.005 ;
        RECT 0.180 1.005 0.440 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.040 0.990 1.360 1.280 ;
    LAYER Via1 ;
      RECT 1.105 1.040 1.295 1.230 ;
  END
END rl_switch

MACRO rl_term
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_term 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.475 0.780 1.525 ;
        RECT 0.000 1.525 1.920 1.685 ;
        RECT 0.520 1.685 0.780 1.735 ;
    END
  END CLK
  PIN RL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.000 1.300 0.990 ;
        RECT 1.055 0.990 1.345 1.280 ;
    END
  END RL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.180 0.220 0.440 0.385 ;
        RECT 0.230 0.385 0.390 1.005 ;
        RECT 0.180 1.005 0.440 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.040 0.990 1.360 1.280 ;
    LAYER Via1 ;
      RECT 1.105 1.040 1.295 1.230 ;
  END
END rl_term

MACRO rl_wtac
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_wtac 0.000 0.000 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.980 1.135 2.030 ;
        RECT 1.445 1.980 1.705 2.030 ;
        RECT 4.885 1.980 5.145 2.030 ;
        RECT 5.455 1.980 5.715 2.030 ;
        RECT 0.000 2.030 7.200 2.190 ;
        RECT 0.875 2.190 1.135 2.240 ;
        RECT 1.445 2.190 1.705 2.240 ;
        RECT 4.885 2.190 5.145 2.240 ;
        RECT 5.455 2.190 5.715 2.240 ;
    END
  END CLK
  PIN FL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.855 0.440 6.145 0.730 ;
        RECT 5.900 0.730 6.100 2.870 ;
        RECT 5.855 2.870 6.145 3.160 ;
        RECT 5.900 3.160 6.100 3.780 ;
    END
  END FL
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 0.000 4.660 1.040 ;
        RECT 4.415 1.040 4.705 1.330 ;
        RECT 4.460 1.330 4.660 2.370 ;
        RECT 4.415 2.370 4.705 2.660 ;
        RECT 4.460 2.660 4.660 2.870 ;
        RECT 4.415 2.870 4.705 3.160 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.000 2.260 1.040 ;
        RECT 2.015 1.040 2.305 1.330 ;
        RECT 2.060 1.330 2.260 1.560 ;
        RECT 2.015 1.560 2.305 1.850 ;
        RECT 2.060 1.850 2.260 2.870 ;
        RECT 2.015 2.870 2.305 3.160 ;
    END
  END OUTB
  PIN TL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.575 0.440 0.865 0.730 ;
        RECT 0.620 0.730 0.820 2.870 ;
        RECT 0.575 2.870 0.865 3.160 ;
        RECT 0.620 3.160 0.820 3.780 ;
    END
  END TL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 2.885 1.420 3.145 ;
        RECT 3.075 2.885 3.335 3.145 ;
        RECT 5.170 2.885 5.430 3.145 ;
        RECT 6.435 2.885 6.695 3.145 ;
        RECT 1.210 3.145 1.370 3.560 ;
        RECT 3.125 3.145 3.285 3.560 ;
        RECT 5.220 3.145 5.380 3.560 ;
        RECT 6.485 3.145 6.645 3.560 ;
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
        RECT 3.075 0.220 3.335 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.575 0.440 0.865 0.505 ;
      RECT 5.855 0.440 6.145 0.505 ;
      RECT 0.575 0.505 2.895 0.665 ;
      RECT 3.515 0.505 6.145 0.665 ;
      RECT 0.575 0.665 0.865 0.730 ;
      RECT 2.735 0.665 2.895 1.055 ;
      RECT 3.515 0.665 3.675 1.055 ;
      RECT 5.855 0.665 6.145 0.730 ;
      RECT 2.000 1.040 2.320 1.330 ;
      RECT 4.400 1.040 4.720 1.330 ;
      RECT 2.685 1.055 2.945 1.315 ;
      RECT 3.465 1.055 3.725 1.315 ;
      RECT 2.015 1.560 2.305 1.625 ;
      RECT 3.750 1.575 4.010 1.625 ;
      RECT 2.015 1.625 4.010 1.785 ;
      RECT 2.015 1.785 2.305 1.850 ;
      RECT 3.750 1.785 4.010 1.835 ;
      RECT 4.415 2.370 4.705 2.435 ;
      RECT 2.400 2.385 2.660 2.435 ;
      RECT 2.400 2.435 4.705 2.595 ;
      RECT 2.400 2.595 2.660 2.645 ;
      RECT 4.415 2.595 4.705 2.660 ;
      RECT 0.560 2.870 0.880 3.160 ;
      RECT 2.000 2.870 2.320 3.160 ;
      RECT 4.400 2.870 4.720 3.160 ;
      RECT 5.840 2.870 6.160 3.160 ;
    LAYER Via1 ;
      RECT 0.625 0.490 0.815 0.680 ;
      RECT 5.905 0.490 6.095 0.680 ;
      RECT 2.065 1.090 2.255 1.280 ;
      RECT 4.465 1.090 4.655 1.280 ;
      RECT 2.065 1.610 2.255 1.800 ;
      RECT 4.465 2.420 4.655 2.610 ;
      RECT 0.625 2.920 0.815 3.110 ;
      RECT 2.065 2.920 2.255 3.110 ;
      RECT 4.465 2.920 4.655 3.110 ;
      RECT 5.905 2.920 6.095 3.110 ;
  END
END rl_wtac
END LIBRARY
