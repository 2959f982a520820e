# sorouteloop: library LEF, generated from the cells' GDS by sorouteloop/views/lef.py
# (do not edit; regenerate with `make views`)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sorl_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END sorl_dh

MACRO sorl_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN sorl_tap_1 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
        RECT 0.35 0.22 0.61 0.43 ;
        RECT 0.35 7.13 0.61 7.34 ;
      LAYER Metal2 ;
        RECT 0.38 0 0.58 7.56 ;
    END
  END VSS
END sorl_tap_1

MACRO sorl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sorl_fill_1 0 0 ;
  SIZE 0.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
        RECT 0 7.34 0.48 7.78 ;
    END
  END VSS
END sorl_fill_1

MACRO sorl_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sorl_fill_2 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END sorl_fill_2

MACRO sorl_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN sorl_fill_4 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
END sorl_fill_4

MACRO sorl_drv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_drv_1 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.23 0.585 7.11 ;
        RECT 0.4 7.11 0.56 7.145 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.4 3.085 0.56 3.56 ;
        RECT 0.91 4 1.07 5.285 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
        RECT 0.4 0.22 0.56 0.66 ;
        RECT 0.91 6.545 1.07 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.91 0.4 1.07 1.545 ;
      RECT 0.845 1.545 1.135 1.755 ;
      RECT 0.91 1.755 1.07 3.345 ;
      RECT 0.835 5.76 1.145 6.06 ;
    LAYER Metal2 ;
      RECT 0.89 1.505 1.09 6.055 ;
  END
END sorl_drv_1

MACRO sorl_drv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_drv_2 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 4.23 1.58 7.11 ;
        RECT 1.42 7.11 1.58 7.15 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.4 2.955 0.56 3.56 ;
        RECT 0.91 4 1.07 5.22 ;
        RECT 1.93 4 2.09 5.22 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0 7.34 2.4 7.78 ;
        RECT 0.4 0.22 0.56 0.79 ;
        RECT 0.91 6.55 1.07 7.34 ;
        RECT 1.93 6.55 2.09 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.91 0.53 1.07 1.545 ;
      RECT 0.845 1.545 1.135 1.755 ;
      RECT 0.91 1.755 1.07 3.215 ;
      RECT 0.835 5.76 1.145 6.06 ;
    LAYER Metal2 ;
      RECT 0.89 1.505 1.09 6.055 ;
  END
END sorl_drv_2

MACRO sorl_drv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_drv_4 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 4.23 1.58 7.11 ;
        RECT 2.44 0.445 2.6 1.545 ;
        RECT 2.375 1.545 2.665 1.755 ;
        RECT 2.44 1.755 2.6 3.325 ;
        RECT 1.58 5.76 2.6 5.805 ;
        RECT 1.58 5.805 2.665 6.015 ;
        RECT 1.58 6.015 2.6 6.06 ;
        RECT 1.42 7.11 1.58 7.115 ;
      LAYER Metal2 ;
        RECT 2.42 1.505 2.62 6.055 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.93 2.385 2.09 3.56 ;
        RECT 2.95 2.385 3.11 3.56 ;
        RECT 0.4 2.67 0.56 3.56 ;
        RECT 1.42 2.67 1.58 3.56 ;
        RECT 0.91 4 1.07 5.175 ;
        RECT 1.93 4 2.09 5.175 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
        RECT 0.4 0.22 0.56 1.13 ;
        RECT 1.42 0.22 1.58 1.13 ;
        RECT 1.93 0.22 2.09 1.045 ;
        RECT 2.95 0.22 3.11 1.045 ;
        RECT 0.91 6.515 1.07 7.34 ;
        RECT 1.93 6.515 2.09 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.91 0.53 1.07 1.5 ;
      RECT 0.91 1.5 2.165 1.545 ;
      RECT 0.845 1.545 2.165 1.755 ;
      RECT 0.91 1.755 2.165 1.8 ;
      RECT 0.91 1.8 1.07 3.27 ;
      RECT 0.835 5.76 1.145 6.06 ;
    LAYER Metal2 ;
      RECT 0.89 1.505 1.09 6.055 ;
  END
END sorl_drv_4

MACRO sorl_cfgbit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_cfgbit_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 1.5 2.885 1.8 ;
        RECT 2.725 0.46 2.885 1.5 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.92 5.76 2.705 6.06 ;
    END
  END WE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.645 1.02 2.375 1.32 ;
        RECT 1.645 0.4 1.805 1.02 ;
        RECT 2.215 0.46 2.375 1.02 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 6.24 1.835 6.54 ;
        RECT 0.995 6.54 1.155 7.1 ;
        RECT 1.675 6.54 1.835 7.16 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.135 3.12 1.295 3.56 ;
        RECT 2.185 4 2.345 4.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
        RECT 1.135 0.22 1.295 0.66 ;
        RECT 0.175 6.84 0.335 7.34 ;
        RECT 2.185 6.9 2.345 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.645 1.98 2.165 2.28 ;
      RECT 1.645 2.28 1.805 3.38 ;
      RECT 1.675 4.18 1.835 5.28 ;
      RECT 1.315 5.28 1.835 5.58 ;
  END
END sorl_cfgbit_1

MACRO sorl_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_mux2_1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.645 2.51 4.905 3.33 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 2.51 5.865 3.33 ;
    END
  END A1
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 1.5 2.885 1.8 ;
        RECT 2.725 0.46 2.885 1.5 ;
    END
  END D0
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.92 5.76 2.705 6.06 ;
    END
  END WE
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 4.23 4.065 5.05 ;
        RECT 3.835 0.47 4.135 0.77 ;
        RECT 4.065 4.49 4.135 4.79 ;
      LAYER Metal2 ;
        RECT 3.885 0.475 4.085 4.785 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 1.135 3.12 1.295 3.56 ;
        RECT 2.185 4 2.345 4.44 ;
        RECT 3.395 4 3.555 4.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0 7.34 6.24 7.78 ;
        RECT 1.135 0.22 1.295 0.66 ;
        RECT 3.395 0.22 3.555 0.75 ;
        RECT 4.925 0.22 5.085 0.66 ;
        RECT 0.175 6.84 0.335 7.34 ;
        RECT 2.185 6.9 2.345 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.645 0.4 1.805 1.02 ;
      RECT 4.415 0.4 4.575 1.02 ;
      RECT 5.745 0.4 5.905 1.5 ;
      RECT 2.215 0.46 2.375 1.02 ;
      RECT 1.645 1.02 2.375 1.32 ;
      RECT 3.575 1.02 5.415 1.32 ;
      RECT 3.065 1.5 5.905 1.8 ;
      RECT 1.645 1.98 5.25 2.28 ;
      RECT 1.645 2.28 1.805 3.38 ;
      RECT 5.155 2.62 5.315 2.77 ;
      RECT 5.085 2.77 5.385 3.07 ;
      RECT 5.155 3.07 5.315 3.22 ;
      RECT 1.675 4.18 1.835 5.28 ;
      RECT 2.885 4.34 3.045 5.28 ;
      RECT 1.315 5.28 1.835 5.58 ;
      RECT 2.885 5.28 3.885 5.58 ;
      RECT 0.995 6.24 5.645 6.54 ;
      RECT 0.995 6.54 1.155 7.1 ;
      RECT 1.675 6.54 1.835 7.16 ;
    LAYER Metal2 ;
      RECT 5.135 1.505 5.335 3.065 ;
  END
END sorl_mux2_1

MACRO sorl_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_mux4_1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.575 2.52 4.905 3.33 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.52 6.375 3.33 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.575 4.23 4.905 5.04 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 4.23 6.375 5.04 ;
    END
  END A3
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 1.5 2.885 1.8 ;
        RECT 2.725 0.46 2.885 1.5 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.765 1.5 9.295 1.8 ;
        RECT 6.765 0.46 6.925 1.5 ;
    END
  END D1
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.92 5.76 8.73 6.06 ;
    END
  END WE
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 4.23 4.065 5.05 ;
        RECT 3.835 0.45 4.135 0.75 ;
        RECT 4.065 4.49 4.135 4.79 ;
      LAYER Metal2 ;
        RECT 3.885 0.455 4.085 4.785 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 1.135 3.12 1.295 3.56 ;
        RECT 8.355 3.12 8.515 3.56 ;
        RECT 2.185 4 2.345 4.44 ;
        RECT 3.395 4 3.555 4.94 ;
        RECT 7.305 4 7.465 4.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 0 7.34 10.08 7.78 ;
        RECT 1.135 0.22 1.295 0.66 ;
        RECT 3.395 0.22 3.555 0.73 ;
        RECT 4.415 0.22 4.575 0.73 ;
        RECT 5.435 0.22 5.595 0.66 ;
        RECT 8.355 0.22 8.515 0.66 ;
        RECT 0.175 6.84 0.335 7.34 ;
        RECT 9.315 6.84 9.475 7.34 ;
        RECT 2.185 6.9 2.345 7.34 ;
        RECT 7.305 6.9 7.465 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.645 0.4 1.805 1.02 ;
      RECT 4.925 0.4 5.085 1.02 ;
      RECT 6.255 0.4 6.415 1.5 ;
      RECT 7.845 0.4 8.005 1.02 ;
      RECT 2.215 0.46 2.375 1.02 ;
      RECT 7.275 0.46 7.435 1.02 ;
      RECT 1.645 1.02 2.375 1.32 ;
      RECT 3.575 1.02 5.925 1.32 ;
      RECT 7.275 1.02 8.005 1.32 ;
      RECT 3.065 1.5 6.415 1.8 ;
      RECT 1.645 1.98 4.98 2.28 ;
      RECT 5.32 1.98 8.005 2.28 ;
      RECT 1.645 2.28 1.805 3.38 ;
      RECT 7.845 2.28 8.005 3.38 ;
      RECT 5.395 2.625 5.555 2.775 ;
      RECT 5.325 2.775 5.625 3.075 ;
      RECT 5.395 3.075 5.555 3.225 ;
      RECT 1.675 4.18 1.835 5.28 ;
      RECT 7.815 4.18 7.975 5.28 ;
      RECT 5.395 4.335 5.555 4.485 ;
      RECT 2.885 4.34 3.045 5.28 ;
      RECT 5.325 4.485 5.625 4.785 ;
      RECT 5.395 4.785 5.555 4.935 ;
      RECT 1.315 5.28 1.835 5.58 ;
      RECT 2.885 5.28 3.885 5.58 ;
      RECT 5.32 5.28 8.335 5.58 ;
      RECT 0.995 6.24 6.195 6.54 ;
      RECT 7.815 6.24 8.655 6.54 ;
      RECT 0.995 6.54 1.155 7.1 ;
      RECT 1.675 6.54 1.835 7.16 ;
      RECT 7.815 6.54 7.975 7.16 ;
      RECT 8.495 6.54 8.655 7.1 ;
    LAYER Metal2 ;
      RECT 5.375 1.505 5.575 4.78 ;
  END
END sorl_mux4_1

MACRO sorl_atap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_atap_1 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.8 ;
    END
  END A
  PIN A_D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.23 0.585 7.11 ;
        RECT 0.4 7.11 0.56 7.16 ;
    END
  END A_D
  PIN A_I
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.45 1.07 3.33 ;
        RECT 0.91 0.4 1.07 0.45 ;
        RECT 0.845 1.545 0.855 1.755 ;
        RECT 1.07 1.545 1.135 1.755 ;
        RECT 0.835 5.76 1.145 6.06 ;
      LAYER Metal2 ;
        RECT 0.89 1.505 1.09 6.055 ;
    END
  END A_I
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.4 3.045 0.56 3.56 ;
        RECT 0.91 4 1.07 4.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
        RECT 0.4 0.22 0.56 0.66 ;
        RECT 0.91 6.9 1.07 7.34 ;
    END
  END VSS
END sorl_atap_1

MACRO sorl_rxta_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sorl_rxta_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE sorl_dh ;
  PIN V
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.145 5.76 4.455 6.06 ;
    END
  END V
  PIN A_D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.5 0.585 1.8 ;
    END
  END A_D
  PIN A_I
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.5 2.925 1.8 ;
    END
  END A_I
  PIN B_D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.58 1.5 6.89 1.8 ;
    END
  END B_D
  PIN B_I
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.145 1.5 4.455 1.8 ;
    END
  END B_I
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 4.23 3.465 7.11 ;
        RECT 3.125 1.5 3.435 1.8 ;
        RECT 3.135 5.805 3.2 6.015 ;
      LAYER Metal2 ;
        RECT 3.18 1.505 3.38 6.055 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 0.255 3.055 0.415 3.56 ;
        RECT 3.455 3.055 3.615 3.56 ;
        RECT 6.655 3.055 6.815 3.56 ;
        RECT 1.075 4 1.235 4.505 ;
        RECT 2.69 4 2.85 5.515 ;
        RECT 4.22 4 4.38 4.585 ;
        RECT 5.835 4 5.995 4.505 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0 7.34 7.2 7.78 ;
        RECT 0.255 0.22 0.415 1.055 ;
        RECT 3.455 0.22 3.615 0.795 ;
        RECT 6.655 0.22 6.815 1.055 ;
        RECT 2.69 6.415 2.85 7.34 ;
        RECT 1.075 6.505 1.235 7.34 ;
        RECT 5.835 6.505 5.995 7.34 ;
        RECT 4.22 6.875 4.38 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.435 0.45 2.595 1.015 ;
      RECT 2.945 0.45 3.105 1.015 ;
      RECT 3.965 0.45 4.125 1.015 ;
      RECT 4.475 0.45 4.635 1.015 ;
      RECT 1.075 0.455 1.235 1.545 ;
      RECT 5.835 0.455 5.995 1.545 ;
      RECT 1.9 0.52 2.11 0.81 ;
      RECT 4.96 0.52 5.17 0.81 ;
      RECT 1.925 0.81 2.085 3.315 ;
      RECT 4.985 0.81 5.145 3.315 ;
      RECT 1.01 1.545 1.3 1.755 ;
      RECT 5.77 1.545 6.06 1.755 ;
      RECT 1.075 1.755 1.235 3.315 ;
      RECT 5.835 1.755 5.995 3.315 ;
      RECT 2.435 2.765 2.595 3.33 ;
      RECT 2.945 2.765 3.105 3.33 ;
      RECT 3.965 2.765 4.125 3.33 ;
      RECT 4.475 2.765 4.635 3.33 ;
      RECT 1.895 4.245 2.055 5.76 ;
      RECT 5.015 4.245 5.175 5.76 ;
      RECT 3.71 4.325 3.87 6.86 ;
      RECT 1 5.76 1.31 6.06 ;
      RECT 1.895 5.76 2.415 6.06 ;
      RECT 2.615 5.76 2.925 6.06 ;
      RECT 4.655 5.76 5.175 6.06 ;
      RECT 5.76 5.76 6.07 6.06 ;
      RECT 1.895 6.06 2.055 7.105 ;
      RECT 5.015 6.06 5.175 7.105 ;
      RECT 3.685 6.86 3.895 7.15 ;
    LAYER Metal2 ;
      RECT 1.86 0.565 5.21 0.765 ;
      RECT 3.69 0.765 3.89 6.905 ;
      RECT 1.055 1.505 1.255 6.055 ;
      RECT 5.815 1.505 6.015 6.055 ;
      RECT 2.67 5.765 2.87 6.905 ;
      RECT 2.67 6.905 3.935 7.105 ;
  END
END sorl_rxta_1

END LIBRARY
