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

MACRO om_and2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_and2_1 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.960 0.460 2.220 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.960 1.760 2.220 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.455 2.620 1.715 2.880 ;
        RECT 1.965 2.620 2.225 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.505 2.880 1.665 3.560 ;
        RECT 2.015 2.880 2.175 3.560 ;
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
        RECT 0.205 0.220 0.365 0.880 ;
        RECT 2.015 0.220 2.175 0.880 ;
        RECT 0.155 0.880 0.415 1.140 ;
        RECT 1.965 0.880 2.225 1.140 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.475 0.880 2.735 1.140 ;
        RECT 2.525 1.140 2.685 2.620 ;
        RECT 2.475 2.620 2.735 2.880 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.455 0.880 1.715 1.140 ;
      RECT 1.505 1.140 1.665 1.480 ;
      RECT 1.455 1.480 1.715 1.530 ;
      RECT 0.855 1.530 1.715 1.690 ;
      RECT 0.855 1.690 1.015 2.620 ;
      RECT 1.455 1.690 1.715 1.740 ;
      RECT 0.805 2.620 1.065 2.880 ;
  END
END om_and2_1

MACRO om_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_1 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.900 2.085 1.160 ;
        RECT 1.875 1.160 2.035 2.620 ;
        RECT 1.825 2.620 2.085 2.880 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.805 0.900 1.065 1.160 ;
      RECT 0.855 1.160 1.015 1.810 ;
      RECT 0.855 1.810 1.205 2.070 ;
      RECT 0.855 2.070 1.015 2.620 ;
      RECT 0.805 2.620 1.065 2.880 ;
  END
END om_buf_1

MACRO om_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_2 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 2.335 2.620 2.595 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
        RECT 2.385 2.880 2.545 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 2.385 0.220 2.545 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
        RECT 2.335 0.900 2.595 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.900 2.085 1.160 ;
        RECT 1.875 1.160 2.035 2.620 ;
        RECT 1.825 2.620 2.085 2.880 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.805 0.900 1.065 1.160 ;
      RECT 0.855 1.160 1.015 1.810 ;
      RECT 0.855 1.810 1.205 2.070 ;
      RECT 0.855 2.070 1.015 2.620 ;
      RECT 0.805 2.620 1.065 2.880 ;
  END
END om_buf_2

MACRO om_buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_buf_4 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 2.335 2.620 2.595 2.880 ;
        RECT 3.355 2.620 3.615 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
        RECT 2.385 2.880 2.545 3.560 ;
        RECT 3.405 2.880 3.565 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 2.385 0.220 2.545 0.900 ;
        RECT 3.405 0.220 3.565 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
        RECT 2.335 0.900 2.595 1.160 ;
        RECT 3.355 0.900 3.615 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.900 2.085 1.160 ;
        RECT 2.845 0.900 3.105 1.160 ;
        RECT 1.875 1.160 2.035 1.860 ;
        RECT 2.895 1.160 3.055 1.860 ;
        RECT 1.875 1.860 3.055 2.020 ;
        RECT 1.875 2.020 2.035 2.620 ;
        RECT 2.895 2.020 3.055 2.620 ;
        RECT 1.825 2.620 2.085 2.880 ;
        RECT 2.845 2.620 3.105 2.880 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.805 0.900 1.065 1.160 ;
      RECT 0.855 1.160 1.015 1.810 ;
      RECT 0.855 1.810 1.205 2.070 ;
      RECT 0.855 2.070 1.015 2.620 ;
      RECT 0.805 2.620 1.065 2.880 ;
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
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.900 1.065 1.160 ;
        RECT 0.855 1.160 1.015 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
    END
  END Y
END om_inv_1

MACRO om_inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_inv_2 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.900 1.065 1.160 ;
        RECT 0.855 1.160 1.015 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
    END
  END Y
END om_inv_2

MACRO om_inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_inv_4 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 2.335 2.620 2.595 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
        RECT 2.385 2.880 2.545 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 2.385 0.220 2.545 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
        RECT 2.335 0.900 2.595 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.900 1.065 1.160 ;
        RECT 1.825 0.900 2.085 1.160 ;
        RECT 0.855 1.160 1.015 1.860 ;
        RECT 1.875 1.160 2.035 1.860 ;
        RECT 0.855 1.860 2.035 2.020 ;
        RECT 0.855 2.020 1.015 2.620 ;
        RECT 1.875 2.020 2.035 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
        RECT 1.825 2.620 2.085 2.880 ;
    END
  END Y
END om_inv_4

MACRO om_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_nand2_1 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.730 0.460 1.990 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.730 1.760 1.990 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.455 2.620 1.715 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.505 2.880 1.665 3.560 ;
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
        RECT 0.205 0.220 0.365 0.950 ;
        RECT 0.155 0.950 0.415 1.210 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 0.950 1.715 1.210 ;
        RECT 1.505 1.210 1.665 1.390 ;
        RECT 0.855 1.390 1.665 1.550 ;
        RECT 0.855 1.550 1.015 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
    END
  END Y
END om_nand2_1

MACRO om_nand2_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_nand2_2 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.785 0.460 2.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.785 1.760 2.045 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.455 2.620 1.715 2.880 ;
        RECT 2.615 2.620 2.875 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.505 2.880 1.665 3.560 ;
        RECT 2.665 2.880 2.825 3.560 ;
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
        RECT 0.205 0.220 0.365 1.005 ;
        RECT 2.665 0.220 2.825 1.005 ;
        RECT 0.155 1.005 0.415 1.265 ;
        RECT 2.615 1.005 2.875 1.265 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 1.005 1.715 1.265 ;
        RECT 1.505 1.265 1.665 1.445 ;
        RECT 0.855 1.445 2.315 1.605 ;
        RECT 0.855 1.605 1.015 2.620 ;
        RECT 2.155 1.605 2.315 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
        RECT 2.105 2.620 2.365 2.880 ;
    END
  END Y
END om_nand2_2

MACRO om_nor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_nor2_1 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.810 1.760 2.070 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.505 0.220 1.665 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.455 0.900 1.715 1.160 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.900 1.065 1.160 ;
        RECT 0.855 1.160 1.015 2.250 ;
        RECT 0.855 2.250 1.665 2.410 ;
        RECT 1.505 2.410 1.665 2.620 ;
        RECT 1.455 2.620 1.715 2.880 ;
    END
  END Y
END om_nor2_1

MACRO om_nor2_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_nor2_2 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.600 0.460 1.860 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.600 1.760 1.860 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 2.615 2.620 2.875 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 2.665 2.880 2.825 3.560 ;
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
        RECT 0.205 0.220 0.365 0.980 ;
        RECT 1.505 0.220 1.665 0.980 ;
        RECT 2.665 0.220 2.825 0.980 ;
        RECT 0.155 0.980 0.415 1.240 ;
        RECT 1.455 0.980 1.715 1.240 ;
        RECT 2.615 0.980 2.875 1.240 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.980 1.065 1.240 ;
        RECT 2.105 0.980 2.365 1.240 ;
        RECT 0.855 1.240 1.015 2.040 ;
        RECT 2.155 1.240 2.315 2.040 ;
        RECT 0.855 2.040 2.315 2.200 ;
        RECT 1.505 2.200 1.665 2.620 ;
        RECT 1.455 2.620 1.715 2.880 ;
    END
  END Y
END om_nor2_2

MACRO om_pchg
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_pchg 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 1.810 0.460 2.070 ;
    END
  END CLK
  PIN PCHB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.900 1.065 1.160 ;
        RECT 1.825 0.900 2.085 1.160 ;
        RECT 0.855 1.160 1.015 1.860 ;
        RECT 1.875 1.160 2.035 1.860 ;
        RECT 0.855 1.860 2.035 2.020 ;
        RECT 0.855 2.020 1.015 2.620 ;
        RECT 1.875 2.020 2.035 2.620 ;
        RECT 0.805 2.620 1.065 2.880 ;
        RECT 1.825 2.620 2.085 2.880 ;
    END
  END PCHB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.620 0.415 2.880 ;
        RECT 1.315 2.620 1.575 2.880 ;
        RECT 2.335 2.620 2.595 2.880 ;
        RECT 0.205 2.880 0.365 3.560 ;
        RECT 1.365 2.880 1.525 3.560 ;
        RECT 2.385 2.880 2.545 3.560 ;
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
        RECT 0.205 0.220 0.365 0.900 ;
        RECT 1.365 0.220 1.525 0.900 ;
        RECT 2.385 0.220 2.545 0.900 ;
        RECT 0.155 0.900 0.415 1.160 ;
        RECT 1.315 0.900 1.575 1.160 ;
        RECT 2.335 0.900 2.595 1.160 ;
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
END om_tap

MACRO om_tiehi
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_tiehi 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.820 1.580 0.980 2.520 ;
        RECT 0.770 2.520 1.030 2.780 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 2.520 0.385 2.780 ;
        RECT 0.175 2.780 0.335 3.560 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.175 0.220 0.335 0.700 ;
        RECT 0.125 0.700 0.385 0.960 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.700 1.030 0.960 ;
      RECT 0.820 0.960 0.980 1.190 ;
      RECT 0.380 1.140 0.640 1.190 ;
      RECT 0.380 1.190 0.980 1.350 ;
      RECT 0.380 1.350 0.640 1.400 ;
  END
END om_tiehi

MACRO om_tielo
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN om_tielo 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE omsticks_row ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 0.800 1.075 1.060 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 2.370 0.385 2.630 ;
        RECT 0.175 2.630 0.335 3.560 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.175 0.220 0.335 0.800 ;
        RECT 0.125 0.800 0.385 1.060 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.320 0.640 1.370 ;
      RECT 0.380 1.370 0.980 1.530 ;
      RECT 0.380 1.530 0.640 1.580 ;
      RECT 0.820 1.530 0.980 2.370 ;
      RECT 0.770 2.370 1.030 2.630 ;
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
      RECT 2.315 1.575 2.575 1.625 ;
      RECT 1.535 1.625 2.575 1.785 ;
      RECT 1.535 1.785 1.825 1.850 ;
      RECT 2.315 1.785 2.575 1.835 ;
      RECT 0.575 2.015 0.865 2.030 ;
      RECT 0.575 2.030 1.105 2.290 ;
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

MACRO rl_cdld
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_cdld 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.975 1.915 3.265 2.205 ;
        RECT 3.020 2.205 3.220 3.780 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.990 0.865 1.280 ;
        RECT 0.640 1.280 0.800 1.525 ;
        RECT 0.000 1.525 4.320 1.685 ;
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 0.990 ;
        RECT 0.575 0.990 0.865 1.280 ;
        RECT 0.620 1.280 0.820 2.535 ;
        RECT 0.575 2.535 0.865 2.825 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 2.550 1.360 2.810 ;
        RECT 2.740 2.550 3.000 2.810 ;
        RECT 3.305 2.550 3.565 2.810 ;
        RECT 1.150 2.810 1.310 3.560 ;
        RECT 2.790 2.810 2.950 3.560 ;
        RECT 3.355 2.810 3.515 3.560 ;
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
        RECT 1.100 0.220 1.360 0.385 ;
        RECT 2.790 0.220 2.950 1.005 ;
        RECT 1.150 0.385 1.310 1.005 ;
        RECT 1.100 1.005 1.360 1.265 ;
        RECT 2.740 1.005 3.000 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 0.990 2.320 1.280 ;
      RECT 2.015 1.865 2.305 1.930 ;
      RECT 0.845 1.880 1.105 1.930 ;
      RECT 2.975 1.915 3.265 1.980 ;
      RECT 0.845 1.930 2.305 2.090 ;
      RECT 2.485 1.930 2.745 1.980 ;
      RECT 2.485 1.980 3.265 2.140 ;
      RECT 0.845 2.090 1.105 2.140 ;
      RECT 2.015 2.090 2.305 2.155 ;
      RECT 2.485 2.140 2.745 2.190 ;
      RECT 2.975 2.140 3.265 2.205 ;
      RECT 0.560 2.535 0.880 2.825 ;
      RECT 2.000 2.535 2.320 2.825 ;
    LAYER Via1 ;
      RECT 0.625 1.040 0.815 1.230 ;
      RECT 2.065 1.040 2.255 1.230 ;
      RECT 2.065 1.915 2.255 2.105 ;
      RECT 3.025 1.965 3.215 2.155 ;
      RECT 0.625 2.585 0.815 2.775 ;
      RECT 2.065 2.585 2.255 2.775 ;
    LAYER Metal2 ;
      RECT 2.015 0.990 2.305 1.280 ;
      RECT 2.060 1.280 2.260 1.865 ;
      RECT 2.015 1.865 2.305 2.155 ;
      RECT 2.060 2.155 2.260 2.535 ;
      RECT 2.015 2.535 2.305 2.825 ;
  END
END rl_cdld

MACRO rl_cdlu
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_cdlu 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 1.865 ;
        RECT 0.575 1.865 0.865 2.155 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 1.005 3.250 1.265 ;
        RECT 3.040 1.265 3.200 1.460 ;
        RECT 2.975 1.460 3.265 1.525 ;
        RECT 0.000 1.525 4.320 1.685 ;
        RECT 2.975 1.685 3.265 1.750 ;
      LAYER Metal2 ;
        RECT 2.975 1.460 3.265 1.750 ;
        RECT 3.020 1.750 3.220 2.535 ;
        RECT 2.975 2.535 3.265 2.825 ;
        RECT 3.020 2.825 3.220 3.780 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 2.550 0.850 2.810 ;
        RECT 2.060 2.550 2.320 2.810 ;
        RECT 3.555 2.550 3.815 2.810 ;
        RECT 0.640 2.810 0.800 3.560 ;
        RECT 2.110 2.810 2.270 3.560 ;
        RECT 3.605 2.810 3.765 3.560 ;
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
        RECT 2.110 0.220 2.270 1.005 ;
        RECT 0.640 0.385 0.800 1.005 ;
        RECT 0.590 1.005 0.850 1.265 ;
        RECT 2.060 1.005 2.320 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.520 0.990 1.840 1.280 ;
      RECT 0.575 1.865 0.865 1.930 ;
      RECT 1.045 1.880 1.305 1.930 ;
      RECT 1.535 1.915 1.825 1.980 ;
      RECT 0.575 1.930 1.305 2.090 ;
      RECT 2.430 1.930 2.690 1.980 ;
      RECT 1.535 1.980 2.690 2.140 ;
      RECT 0.575 2.090 0.865 2.155 ;
      RECT 1.045 2.090 1.305 2.140 ;
      RECT 1.535 2.140 1.825 2.205 ;
      RECT 2.430 2.140 2.690 2.190 ;
      RECT 1.520 2.535 1.840 2.825 ;
      RECT 2.960 2.535 3.280 2.825 ;
    LAYER Via1 ;
      RECT 1.585 1.040 1.775 1.230 ;
      RECT 3.025 1.510 3.215 1.700 ;
      RECT 0.625 1.915 0.815 2.105 ;
      RECT 1.585 1.965 1.775 2.155 ;
      RECT 1.585 2.585 1.775 2.775 ;
      RECT 3.025 2.585 3.215 2.775 ;
    LAYER Metal2 ;
      RECT 1.535 0.990 1.825 1.280 ;
      RECT 1.580 1.280 1.780 1.915 ;
      RECT 1.535 1.915 1.825 2.205 ;
      RECT 1.580 2.205 1.780 2.535 ;
      RECT 1.535 2.535 1.825 2.825 ;
  END
END rl_cdlu

MACRO rl_clkin
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_clkin 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.965 3.265 2.030 ;
        RECT 2.975 2.030 4.320 2.190 ;
        RECT 2.975 2.190 3.265 2.255 ;
      LAYER Metal2 ;
        RECT 3.020 0.000 3.220 1.965 ;
        RECT 2.975 1.965 3.265 2.255 ;
        RECT 3.020 2.255 3.220 3.780 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.025 2.015 3.215 2.205 ;
  END
END rl_clkin

MACRO rl_fill
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_fill 0.000 0.000 ;
  SIZE 0.480 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 0.440 0.270 1.525 ;
        RECT 0.000 1.525 0.480 1.685 ;
    END
  END CLK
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
END rl_fill

MACRO rl_inswitch
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_inswitch 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 1.475 1.305 1.525 ;
        RECT 0.000 1.525 2.880 1.685 ;
        RECT 1.045 1.685 1.305 1.735 ;
    END
  END CLK
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.035 0.820 1.865 ;
        RECT 0.575 1.865 0.865 2.155 ;
    END
  END IN
  PIN RL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.000 2.260 0.990 ;
        RECT 2.015 0.990 2.305 1.280 ;
        RECT 2.060 1.280 2.260 3.780 ;
    END
  END RL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
        RECT 0.590 0.220 0.850 0.385 ;
        RECT 0.640 0.385 0.800 1.005 ;
        RECT 0.590 1.005 0.850 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 0.990 2.320 1.280 ;
      RECT 0.575 1.865 0.865 1.930 ;
      RECT 1.525 1.880 1.785 1.930 ;
      RECT 0.575 1.930 1.785 2.090 ;
      RECT 0.575 2.090 0.865 2.155 ;
      RECT 1.525 2.090 1.785 2.140 ;
    LAYER Via1 ;
      RECT 2.065 1.040 2.255 1.230 ;
      RECT 0.625 1.915 0.815 2.105 ;
  END
END rl_inswitch

MACRO rl_inswitchn
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_inswitchn 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.315 1.475 2.575 1.525 ;
        RECT 0.000 1.525 4.320 1.685 ;
        RECT 2.315 1.685 2.575 1.735 ;
    END
  END CLK
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.710 0.820 2.320 ;
        RECT 0.575 2.320 0.865 2.610 ;
        RECT 0.620 2.610 0.820 3.035 ;
    END
  END IN
  PIN RL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 3.700 0.990 ;
        RECT 3.455 0.990 3.745 1.280 ;
        RECT 3.500 1.280 3.700 3.780 ;
    END
  END RL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.060 2.805 2.320 3.065 ;
        RECT 2.625 2.805 2.885 3.065 ;
        RECT 2.110 3.065 2.270 3.560 ;
        RECT 2.675 3.065 2.835 3.560 ;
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
        RECT 2.060 0.220 2.320 0.385 ;
        RECT 2.110 0.385 2.270 1.005 ;
        RECT 2.060 1.005 2.320 1.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.520 0.990 1.840 1.280 ;
      RECT 3.440 0.990 3.760 1.280 ;
      RECT 1.535 1.865 1.825 1.930 ;
      RECT 2.845 1.880 3.105 1.930 ;
      RECT 1.535 1.930 3.105 2.090 ;
      RECT 1.535 2.090 1.825 2.155 ;
      RECT 2.845 2.090 3.105 2.140 ;
      RECT 0.575 2.320 0.865 2.385 ;
      RECT 1.805 2.335 2.065 2.385 ;
      RECT 0.575 2.385 2.065 2.545 ;
      RECT 0.575 2.545 0.865 2.610 ;
      RECT 1.805 2.545 2.065 2.595 ;
      RECT 1.520 2.790 1.840 3.080 ;
    LAYER Via1 ;
      RECT 1.585 1.040 1.775 1.230 ;
      RECT 3.505 1.040 3.695 1.230 ;
      RECT 1.585 1.915 1.775 2.105 ;
      RECT 0.625 2.370 0.815 2.560 ;
      RECT 1.585 2.840 1.775 3.030 ;
    LAYER Metal2 ;
      RECT 1.535 0.990 1.825 1.280 ;
      RECT 1.580 1.280 1.780 1.865 ;
      RECT 1.535 1.865 1.825 2.155 ;
      RECT 1.580 2.155 1.780 2.790 ;
      RECT 1.535 2.790 1.825 3.080 ;
  END
END rl_inswitchn

MACRO rl_pass
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_pass 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.525 0.960 1.685 ;
    END
  END CLK
  PIN RL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 3.780 ;
    END
  END RL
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
END rl_pass

MACRO rl_pwr
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rl_pwr 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY Y ;
  SITE omsticks_slice ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.605 0.865 0.895 ;
        RECT 0.640 0.895 0.800 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 0.605 ;
        RECT 0.575 0.605 0.865 0.895 ;
        RECT 0.620 0.895 0.820 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 1.055 0.220 1.345 0.395 ;
      LAYER Metal2 ;
        RECT 1.100 0.000 1.300 0.105 ;
        RECT 1.055 0.105 1.345 0.395 ;
        RECT 1.100 0.395 1.300 3.780 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.105 0.155 1.295 0.345 ;
      RECT 0.625 0.655 0.815 0.845 ;
  END
END rl_pwr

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
        RECT 0.435 1.475 0.695 1.525 ;
        RECT 0.000 1.525 1.920 1.685 ;
        RECT 0.435 1.685 0.695 1.735 ;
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
        RECT 0.435 1.475 0.695 1.525 ;
        RECT 0.000 1.525 1.920 1.685 ;
        RECT 0.435 1.685 0.695 1.735 ;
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
        RECT 0.845 1.980 1.105 2.030 ;
        RECT 1.355 1.980 1.615 2.030 ;
        RECT 4.885 1.980 5.145 2.030 ;
        RECT 5.395 1.980 5.655 2.030 ;
        RECT 0.000 2.030 7.200 2.190 ;
        RECT 0.845 2.190 1.105 2.240 ;
        RECT 1.355 2.190 1.615 2.240 ;
        RECT 4.885 2.190 5.145 2.240 ;
        RECT 5.395 2.190 5.655 2.240 ;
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
        RECT 1.100 2.885 1.360 3.145 ;
        RECT 3.045 2.885 3.305 3.145 ;
        RECT 5.140 2.885 5.400 3.145 ;
        RECT 6.435 2.885 6.695 3.145 ;
        RECT 1.150 3.145 1.310 3.560 ;
        RECT 3.095 3.145 3.255 3.560 ;
        RECT 5.190 3.145 5.350 3.560 ;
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
        RECT 3.045 0.220 3.305 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.575 0.440 0.865 0.505 ;
      RECT 5.855 0.440 6.145 0.505 ;
      RECT 0.575 0.505 2.865 0.665 ;
      RECT 3.485 0.505 6.145 0.665 ;
      RECT 0.575 0.665 0.865 0.730 ;
      RECT 2.705 0.665 2.865 1.055 ;
      RECT 3.485 0.665 3.645 1.055 ;
      RECT 5.855 0.665 6.145 0.730 ;
      RECT 2.000 1.040 2.320 1.330 ;
      RECT 4.400 1.040 4.720 1.330 ;
      RECT 2.655 1.055 2.915 1.315 ;
      RECT 3.435 1.055 3.695 1.315 ;
      RECT 2.015 1.560 2.305 1.625 ;
      RECT 3.690 1.575 3.950 1.625 ;
      RECT 2.015 1.625 3.950 1.785 ;
      RECT 2.015 1.785 2.305 1.850 ;
      RECT 3.690 1.785 3.950 1.835 ;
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
