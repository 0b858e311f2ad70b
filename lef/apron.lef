VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
SITE apron_core
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 6.72 ;
END apron_core
MACRO apron_inv_1
    CLASS CORE  ;
    FOREIGN apron_inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 1.44 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 1.44 6.96 ; 
        END 
    END VDD 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.335 1.955 0.825 2.665 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.03 0.61 1.24 6.12 ; 
                RECT 0.815 3.215 1.24 3.925 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.2 0.61 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.12 ; 
            RECT 0.615 1.97 0.825 2.23 ; 
            RECT 1.03 0.61 1.24 1.55 ; 
            RECT 1.03 4.16 1.24 6.12 ; 
            RECT 0.2 0 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.72 ; 
    END 
END apron_inv_1 
MACRO apron_buf_1
    CLASS CORE  ;
    FOREIGN apron_buf_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 2.4 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 2.4 6.96 ; 
        END 
    END VDD 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.68 1.955 1.105 2.665 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.925 0.61 2.135 6.12 ; 
                RECT 1.775 1.955 2.135 2.665 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.265 0.61 0.475 1.55 ; 
            RECT 0.265 4.16 0.475 6.12 ; 
            RECT 0.68 1.97 0.89 2.23 ; 
            RECT 1.095 0.61 1.305 1.55 ; 
            RECT 1.095 4.16 1.305 6.12 ; 
            RECT 1.51 3.23 1.72 3.49 ; 
            RECT 1.925 0.61 2.135 1.55 ; 
            RECT 1.925 4.16 2.135 6.12 ; 
            RECT 1.095 0 1.305 1.55 ; 
            RECT 1.095 4.16 1.305 6.72 ; 
            RECT 0.265 0.61 0.475 6.12 ; 
            RECT 0.265 0.61 0.475 3.46 ; 
            RECT 0.265 3.26 0.475 6.12 ; 
            RECT 1.51 3.23 1.72 3.49 ; 
            RECT 0.265 3.26 1.72 3.46 ; 
    END 
END apron_buf_1 
MACRO apron_tiehi
    CLASS CORE  ;
    FOREIGN apron_tiehi 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 1.44 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 1.44 6.96 ; 
        END 
    END VDD 
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.03 4.16 1.24 6.12 ; 
                RECT 0.815 4.475 1.24 5.185 ; 
        END 
    END HI 
    OBS 
        LAYER Metal1 ;
            RECT 0.2 0.61 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.12 ; 
            RECT 0.615 1.97 0.825 2.23 ; 
            RECT 1.03 0.61 1.24 1.55 ; 
            RECT 0.2 0 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.72 ; 
            RECT 0.615 1.97 0.825 2.23 ; 
            RECT 1.03 0.61 1.24 2.2 ; 
            RECT 0.615 2 1.24 2.2 ; 
    END 
END apron_tiehi 
MACRO apron_tielo
    CLASS CORE  ;
    FOREIGN apron_tielo 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 1.44 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 1.44 6.96 ; 
        END 
    END VDD 
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.03 0.61 1.24 1.55 ; 
                RECT 0.815 1.115 1.24 1.825 ; 
        END 
    END LO 
    OBS 
        LAYER Metal1 ;
            RECT 0.2 0.61 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.12 ; 
            RECT 0.615 3.65 0.825 3.91 ; 
            RECT 1.03 4.16 1.24 6.12 ; 
            RECT 0.2 0 0.41 1.55 ; 
            RECT 0.2 4.16 0.41 6.72 ; 
            RECT 0.615 3.65 0.825 3.91 ; 
            RECT 1.03 3.68 1.24 6.12 ; 
            RECT 0.615 3.68 1.24 3.88 ; 
    END 
END apron_tielo 
MACRO apron_latq_1
    CLASS CORE  ;
    FOREIGN apron_latq_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 6.24 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 6.24 6.96 ; 
        END 
    END VDD 
    PIN G 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.57 2.375 1.105 3.085 ; 
        END 
    END G 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.215 2.375 3.685 3.085 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.985 0.695 4.465 1.405 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 0.155 0.61 0.365 1.55 ; 
            RECT 0.155 4.16 0.365 6.12 ; 
            RECT 0.57 2.81 0.78 3.07 ; 
            RECT 0.985 0.61 1.195 1.55 ; 
            RECT 0.985 4.16 1.195 6.12 ; 
            RECT 1.4 3.65 1.61 3.91 ; 
            RECT 2.23 1.67 2.44 1.93 ; 
            RECT 2.23 3.79 2.44 4.05 ; 
            RECT 2.645 0.61 2.855 1.55 ; 
            RECT 2.645 4.16 2.855 6.12 ; 
            RECT 3.06 1.67 3.27 1.93 ; 
            RECT 3.06 3.79 3.27 4.05 ; 
            RECT 3.475 0.61 3.685 1.55 ; 
            RECT 3.475 4.16 3.685 6.12 ; 
            RECT 3.985 0.61 4.195 1.55 ; 
            RECT 3.985 4.16 4.195 6.12 ; 
            RECT 4.4 3.65 4.61 3.91 ; 
            RECT 4.815 0.61 5.025 1.55 ; 
            RECT 4.815 4.16 5.025 6.12 ; 
            RECT 5.23 1.97 5.44 2.23 ; 
            RECT 5.645 0.61 5.855 1.55 ; 
            RECT 5.645 4.16 5.855 6.12 ; 
            RECT 0.985 0 1.195 1.55 ; 
            RECT 0.985 4.16 1.195 6.72 ; 
            RECT 4.815 0 5.025 1.55 ; 
            RECT 4.815 4.16 5.025 6.72 ; 
            RECT 0.155 0.61 0.365 6.12 ; 
            RECT 2.645 0.61 2.855 6.12 ; 
            RECT 3.475 0.61 3.685 6.12 ; 
            RECT 3.985 0.61 4.195 6.12 ; 
            RECT 5.645 0.61 5.855 6.12 ; 
            RECT 0.57 0.695 0.78 3.07 ; 
            RECT 0.57 0.695 0.78 0.985 ; 
            RECT 3.06 0.695 3.27 1.93 ; 
            RECT 3.06 0.695 3.27 0.985 ; 
            RECT 0.57 2.81 0.78 5.185 ; 
            RECT 0.57 4.895 0.78 5.185 ; 
            RECT 2.23 3.79 2.44 5.185 ; 
            RECT 2.23 4.895 2.44 5.185 ; 
            RECT 0.155 0.61 0.365 1.55 ; 
            RECT 0.155 1.115 0.365 1.405 ; 
            RECT 2.23 1.115 2.44 1.93 ; 
            RECT 2.23 1.115 2.44 1.405 ; 
            RECT 0.155 4.16 0.365 6.12 ; 
            RECT 0.155 5.315 0.365 5.605 ; 
            RECT 3.06 3.79 3.27 5.605 ; 
            RECT 3.06 5.315 3.27 5.605 ; 
            RECT 2.645 0.61 2.855 2.665 ; 
            RECT 2.645 2.375 2.855 2.665 ; 
            RECT 5.23 1.97 5.44 2.665 ; 
            RECT 5.23 2.375 5.44 2.665 ; 
            RECT 1.4 3.215 1.61 3.91 ; 
            RECT 1.4 3.215 1.61 3.505 ; 
            RECT 4.4 3.215 4.61 3.91 ; 
            RECT 4.4 3.215 4.61 3.505 ; 
            RECT 5.645 0.61 5.855 3.505 ; 
            RECT 5.645 3.215 5.855 3.505 ; 
        LAYER Via1 ;
            RECT 0.58 0.745 0.77 0.935 ; 
            RECT 3.07 0.745 3.26 0.935 ; 
            RECT 0.58 4.945 0.77 5.135 ; 
            RECT 2.24 4.945 2.43 5.135 ; 
            RECT 0.165 1.165 0.355 1.355 ; 
            RECT 2.24 1.165 2.43 1.355 ; 
            RECT 0.165 5.365 0.355 5.555 ; 
            RECT 3.07 5.365 3.26 5.555 ; 
            RECT 2.655 2.425 2.845 2.615 ; 
            RECT 5.24 2.425 5.43 2.615 ; 
            RECT 1.41 3.265 1.6 3.455 ; 
            RECT 4.41 3.265 4.6 3.455 ; 
            RECT 5.655 3.265 5.845 3.455 ; 
        LAYER Metal2 ;
            RECT 0.53 0.74 0.82 0.94 ; 
            RECT 3.02 0.74 3.31 0.94 ; 
            RECT 0.53 0.74 3.31 0.94 ; 
            RECT 0.53 4.94 0.82 5.14 ; 
            RECT 2.19 4.94 2.48 5.14 ; 
            RECT 0.53 4.94 2.48 5.14 ; 
            RECT 0.115 1.16 0.405 1.36 ; 
            RECT 2.19 1.16 2.48 1.36 ; 
            RECT 0.115 1.16 2.48 1.36 ; 
            RECT 0.115 5.36 0.405 5.56 ; 
            RECT 3.02 5.36 3.31 5.56 ; 
            RECT 0.115 5.36 3.31 5.56 ; 
            RECT 2.605 2.42 2.895 2.62 ; 
            RECT 5.19 2.42 5.48 2.62 ; 
            RECT 2.605 2.42 5.48 2.62 ; 
            RECT 1.36 3.26 1.65 3.46 ; 
            RECT 4.36 3.26 4.65 3.46 ; 
            RECT 5.605 3.26 5.895 3.46 ; 
            RECT 1.36 3.26 5.895 3.46 ; 
    END 
END apron_latq_1 
MACRO apron_dice_latq_1
    CLASS CORE  ;
    FOREIGN apron_dice_latq_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 13.44 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 13.44 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 13.44 6.96 ; 
        END 
    END VDD 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.935 5.315 10.225 6.025 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.895 5.315 11.185 6.025 ; 
        END 
    END Q 
    PIN G 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.815 5.315 13.105 6.025 ; 
        END 
    END G 
    OBS 
        LAYER Metal1 ;
            RECT 0.155 0.61 0.365 1.55 ; 
            RECT 0.57 1.67 0.78 1.93 ; 
            RECT 0.985 0.61 1.195 1.55 ; 
            RECT 1.4 1.67 1.61 1.93 ; 
            RECT 1.815 0.61 2.025 1.55 ; 
            RECT 2.785 0.61 2.995 1.55 ; 
            RECT 3.2 1.67 3.41 1.93 ; 
            RECT 3.615 0.61 3.825 1.55 ; 
            RECT 4.03 1.67 4.24 1.93 ; 
            RECT 4.445 0.61 4.655 1.55 ; 
            RECT 4.955 0.61 5.165 1.55 ; 
            RECT 5.37 1.67 5.58 1.93 ; 
            RECT 5.785 0.61 5.995 1.55 ; 
            RECT 6.2 1.67 6.41 1.93 ; 
            RECT 6.615 0.61 6.825 1.55 ; 
            RECT 0.815 4.16 1.025 6.12 ; 
            RECT 1.23 3.79 1.44 4.05 ; 
            RECT 1.645 4.16 1.855 6.12 ; 
            RECT 2.06 3.79 2.27 4.05 ; 
            RECT 2.475 4.16 2.685 6.12 ; 
            RECT 3.595 4.16 3.805 6.12 ; 
            RECT 4.01 3.79 4.22 4.05 ; 
            RECT 4.425 4.16 4.635 6.12 ; 
            RECT 4.84 3.79 5.05 4.05 ; 
            RECT 5.255 4.16 5.465 6.12 ; 
            RECT 6.735 4.16 6.945 6.12 ; 
            RECT 7.15 3.79 7.36 4.05 ; 
            RECT 7.565 4.16 7.775 6.12 ; 
            RECT 7.98 3.79 8.19 4.05 ; 
            RECT 8.395 4.16 8.605 6.12 ; 
            RECT 8.265 0.61 8.475 1.55 ; 
            RECT 8.68 1.67 8.89 1.93 ; 
            RECT 9.095 0.61 9.305 1.55 ; 
            RECT 9.51 1.67 9.72 1.93 ; 
            RECT 9.925 0.61 10.135 1.55 ; 
            RECT 10.685 0.61 10.895 1.55 ; 
            RECT 11.1 1.67 11.31 1.93 ; 
            RECT 11.515 0.61 11.725 1.55 ; 
            RECT 11.93 1.67 12.14 1.93 ; 
            RECT 12.345 0.61 12.555 1.55 ; 
            RECT 0.985 0 1.195 1.55 ; 
            RECT 2.785 0 2.995 1.55 ; 
            RECT 6.615 0 6.825 1.55 ; 
            RECT 1.645 4.16 1.855 6.72 ; 
            RECT 4.425 4.16 4.635 6.72 ; 
            RECT 7.565 4.16 7.775 6.72 ; 
            RECT 9.925 0 10.135 1.55 ; 
            RECT 10.685 0 10.895 1.55 ; 
            RECT 4.03 0.695 4.24 1.93 ; 
            RECT 4.03 0.695 4.24 0.985 ; 
            RECT 5.37 0.695 5.58 1.93 ; 
            RECT 5.37 0.695 5.58 0.985 ; 
            RECT 8.68 0.695 8.89 1.93 ; 
            RECT 8.68 0.695 8.89 0.985 ; 
            RECT 11.93 0.695 12.14 1.93 ; 
            RECT 11.93 0.695 12.14 0.985 ; 
            RECT 12.855 0.695 13.065 6.025 ; 
            RECT 12.855 0.695 13.065 0.985 ; 
            RECT 1.815 0.61 2.025 2.665 ; 
            RECT 1.815 2.375 2.025 2.665 ; 
            RECT 4.955 0.61 5.165 2.665 ; 
            RECT 5.255 2.375 5.465 6.12 ; 
            RECT 4.955 2.375 5.465 2.665 ; 
            RECT 4.955 2.375 5.165 2.665 ; 
            RECT 12.345 0.61 12.555 2.665 ; 
            RECT 12.345 2.375 12.555 2.665 ; 
            RECT 0.57 1.67 0.78 3.085 ; 
            RECT 0.57 2.795 0.78 3.085 ; 
            RECT 2.475 2.795 2.685 6.12 ; 
            RECT 2.475 2.795 2.685 3.085 ; 
            RECT 3.2 1.67 3.41 3.085 ; 
            RECT 3.2 2.795 3.41 3.085 ; 
            RECT 4.01 2.795 4.22 4.05 ; 
            RECT 4.01 2.795 4.22 3.085 ; 
            RECT 5.785 0.61 5.995 3.085 ; 
            RECT 5.785 2.795 5.995 3.085 ; 
            RECT 7.15 2.795 7.36 4.05 ; 
            RECT 7.15 2.795 7.36 3.085 ; 
            RECT 1.4 1.67 1.61 3.505 ; 
            RECT 1.4 3.215 1.61 3.505 ; 
            RECT 4.445 0.61 4.655 3.505 ; 
            RECT 4.84 3.215 5.05 4.05 ; 
            RECT 4.445 3.215 5.05 3.505 ; 
            RECT 4.445 3.215 4.655 3.505 ; 
            RECT 8.265 0.61 8.475 3.505 ; 
            RECT 8.265 3.215 8.475 3.505 ; 
            RECT 9.975 3.215 10.185 6.025 ; 
            RECT 9.975 3.215 10.185 3.505 ; 
            RECT 0.815 3.635 1.025 6.12 ; 
            RECT 0.815 3.635 1.025 3.925 ; 
            RECT 2.06 3.635 2.27 4.065 ; 
            RECT 2.06 3.635 2.27 3.925 ; 
            RECT 3.615 0.61 3.825 3.925 ; 
            RECT 3.615 3.635 3.825 3.925 ; 
            RECT 11.1 1.67 11.31 3.925 ; 
            RECT 11.1 3.635 11.31 3.925 ; 
            RECT 6.2 1.67 6.41 4.345 ; 
            RECT 6.735 4.055 6.945 6.12 ; 
            RECT 6.2 4.055 6.945 4.345 ; 
            RECT 6.2 4.055 6.41 4.345 ; 
            RECT 7.98 3.79 8.19 4.345 ; 
            RECT 7.98 4.055 8.19 4.345 ; 
            RECT 9.095 0.61 9.305 4.345 ; 
            RECT 9.095 4.055 9.305 4.345 ; 
            RECT 1.23 3.79 1.44 4.765 ; 
            RECT 1.23 4.475 1.44 4.765 ; 
            RECT 8.395 4.16 8.605 6.12 ; 
            RECT 8.395 4.475 8.605 4.765 ; 
            RECT 9.51 1.67 9.72 4.765 ; 
            RECT 9.51 4.475 9.72 4.765 ; 
            RECT 11.515 0.61 11.725 4.765 ; 
            RECT 11.515 4.475 11.725 4.765 ; 
            RECT 0.155 0.61 0.365 5.185 ; 
            RECT 0.155 4.895 0.365 5.185 ; 
            RECT 3.595 4.16 3.805 6.12 ; 
            RECT 3.595 4.895 3.805 5.185 ; 
            RECT 10.935 4.895 11.145 6.025 ; 
            RECT 10.935 4.895 11.145 5.185 ; 
        LAYER Via1 ;
            RECT 4.04 0.745 4.23 0.935 ; 
            RECT 5.38 0.745 5.57 0.935 ; 
            RECT 8.69 0.745 8.88 0.935 ; 
            RECT 11.94 0.745 12.13 0.935 ; 
            RECT 12.865 0.745 13.055 0.935 ; 
            RECT 1.825 2.425 2.015 2.615 ; 
            RECT 4.965 2.425 5.155 2.615 ; 
            RECT 12.355 2.425 12.545 2.615 ; 
            RECT 0.58 2.845 0.77 3.035 ; 
            RECT 2.485 2.845 2.675 3.035 ; 
            RECT 3.21 2.845 3.4 3.035 ; 
            RECT 4.02 2.845 4.21 3.035 ; 
            RECT 5.795 2.845 5.985 3.035 ; 
            RECT 7.16 2.845 7.35 3.035 ; 
            RECT 1.41 3.265 1.6 3.455 ; 
            RECT 4.455 3.265 4.645 3.455 ; 
            RECT 8.275 3.265 8.465 3.455 ; 
            RECT 9.985 3.265 10.175 3.455 ; 
            RECT 0.825 3.685 1.015 3.875 ; 
            RECT 2.07 3.685 2.26 3.875 ; 
            RECT 3.625 3.685 3.815 3.875 ; 
            RECT 11.11 3.685 11.3 3.875 ; 
            RECT 6.21 4.105 6.4 4.295 ; 
            RECT 7.99 4.105 8.18 4.295 ; 
            RECT 9.105 4.105 9.295 4.295 ; 
            RECT 1.24 4.525 1.43 4.715 ; 
            RECT 8.405 4.525 8.595 4.715 ; 
            RECT 9.52 4.525 9.71 4.715 ; 
            RECT 11.525 4.525 11.715 4.715 ; 
            RECT 0.165 4.945 0.355 5.135 ; 
            RECT 3.605 4.945 3.795 5.135 ; 
            RECT 10.945 4.945 11.135 5.135 ; 
        LAYER Metal2 ;
            RECT 3.99 0.74 4.28 0.94 ; 
            RECT 5.33 0.74 5.62 0.94 ; 
            RECT 8.64 0.74 8.93 0.94 ; 
            RECT 11.89 0.74 12.18 0.94 ; 
            RECT 12.815 0.74 13.105 0.94 ; 
            RECT 3.99 0.74 13.105 0.94 ; 
            RECT 1.775 2.42 2.065 2.62 ; 
            RECT 4.915 2.42 5.205 2.62 ; 
            RECT 12.305 2.42 12.595 2.62 ; 
            RECT 1.775 2.42 12.595 2.62 ; 
            RECT 0.53 2.84 0.82 3.04 ; 
            RECT 2.435 2.84 2.725 3.04 ; 
            RECT 3.16 2.84 3.45 3.04 ; 
            RECT 3.97 2.84 4.26 3.04 ; 
            RECT 5.745 2.84 6.035 3.04 ; 
            RECT 7.11 2.84 7.4 3.04 ; 
            RECT 0.53 2.84 7.4 3.04 ; 
            RECT 1.36 3.26 1.65 3.46 ; 
            RECT 4.405 3.26 4.695 3.46 ; 
            RECT 8.225 3.26 8.515 3.46 ; 
            RECT 9.935 3.26 10.225 3.46 ; 
            RECT 1.36 3.26 10.225 3.46 ; 
            RECT 0.775 3.68 1.065 3.88 ; 
            RECT 2.02 3.68 2.31 3.88 ; 
            RECT 3.575 3.68 3.865 3.88 ; 
            RECT 11.06 3.68 11.35 3.88 ; 
            RECT 0.775 3.68 11.35 3.88 ; 
            RECT 6.16 4.1 6.45 4.3 ; 
            RECT 7.94 4.1 8.23 4.3 ; 
            RECT 9.055 4.1 9.345 4.3 ; 
            RECT 6.16 4.1 9.345 4.3 ; 
            RECT 1.19 4.52 1.48 4.72 ; 
            RECT 8.355 4.52 8.645 4.72 ; 
            RECT 9.47 4.52 9.76 4.72 ; 
            RECT 11.475 4.52 11.765 4.72 ; 
            RECT 1.19 4.52 11.765 4.72 ; 
            RECT 0.115 4.94 0.405 5.14 ; 
            RECT 3.555 4.94 3.845 5.14 ; 
            RECT 10.895 4.94 11.185 5.14 ; 
            RECT 0.115 4.94 11.185 5.14 ; 
    END 
END apron_dice_latq_1 
MACRO apron_dice_dfrq_1
    CLASS CORE  ;
    FOREIGN apron_dice_dfrq_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 64.32 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 64.32 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 64.32 6.96 ; 
        END 
    END VDD 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.295 5.315 1.585 6.025 ; 
        END 
    END D 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.735 5.315 3.025 6.025 ; 
        END 
    END CLK 
    PIN RESET_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 61.295 5.315 61.585 6.025 ; 
        END 
    END RESET_B 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 62.735 5.315 63.025 6.025 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 3.605 0.61 3.815 1.55 ; 
            RECT 4.02 1.67 4.23 1.93 ; 
            RECT 4.435 0.61 4.645 1.55 ; 
            RECT 4.85 1.67 5.06 1.93 ; 
            RECT 5.265 0.61 5.475 1.55 ; 
            RECT 6.075 4.16 6.285 6.12 ; 
            RECT 6.49 3.79 6.7 4.05 ; 
            RECT 6.905 4.16 7.115 6.12 ; 
            RECT 7.32 3.79 7.53 4.05 ; 
            RECT 7.735 4.16 7.945 6.12 ; 
            RECT 9.105 4.16 9.315 6.12 ; 
            RECT 9.52 3.79 9.73 4.05 ; 
            RECT 9.935 4.16 10.145 6.12 ; 
            RECT 10.35 3.79 10.56 4.05 ; 
            RECT 10.765 4.16 10.975 6.12 ; 
            RECT 11.18 3.79 11.39 4.05 ; 
            RECT 11.595 4.16 11.805 6.12 ; 
            RECT 13.315 0.61 13.525 1.55 ; 
            RECT 13.73 1.67 13.94 1.93 ; 
            RECT 14.145 0.61 14.355 1.55 ; 
            RECT 14.56 1.67 14.77 1.93 ; 
            RECT 14.975 0.61 15.185 1.55 ; 
            RECT 15.39 1.67 15.6 1.93 ; 
            RECT 15.805 0.61 16.015 1.55 ; 
            RECT 16.315 0.61 16.525 1.55 ; 
            RECT 16.73 1.67 16.94 1.93 ; 
            RECT 17.145 0.61 17.355 1.55 ; 
            RECT 17.56 1.67 17.77 1.93 ; 
            RECT 17.975 0.61 18.185 1.55 ; 
            RECT 19.695 4.16 19.905 6.12 ; 
            RECT 20.11 3.79 20.32 4.05 ; 
            RECT 20.525 4.16 20.735 6.12 ; 
            RECT 20.94 3.79 21.15 4.05 ; 
            RECT 21.355 4.16 21.565 6.12 ; 
            RECT 21.77 3.79 21.98 4.05 ; 
            RECT 22.185 4.16 22.395 6.12 ; 
            RECT 23.905 0.61 24.115 1.55 ; 
            RECT 24.32 1.67 24.53 1.93 ; 
            RECT 24.735 0.61 24.945 1.55 ; 
            RECT 25.15 1.67 25.36 1.93 ; 
            RECT 25.565 0.61 25.775 1.55 ; 
            RECT 25.98 1.67 26.19 1.93 ; 
            RECT 26.395 0.61 26.605 1.55 ; 
            RECT 26.905 0.61 27.115 1.55 ; 
            RECT 27.32 1.67 27.53 1.93 ; 
            RECT 27.735 0.61 27.945 1.55 ; 
            RECT 28.15 1.67 28.36 1.93 ; 
            RECT 28.565 0.61 28.775 1.55 ; 
            RECT 29.725 0.61 29.935 1.55 ; 
            RECT 30.14 1.67 30.35 1.93 ; 
            RECT 30.555 0.61 30.765 1.55 ; 
            RECT 30.97 1.67 31.18 1.93 ; 
            RECT 31.385 0.61 31.595 1.55 ; 
            RECT 32.195 4.16 32.405 6.12 ; 
            RECT 32.61 3.79 32.82 4.05 ; 
            RECT 33.025 4.16 33.235 6.12 ; 
            RECT 33.44 3.79 33.65 4.05 ; 
            RECT 33.855 4.16 34.065 6.12 ; 
            RECT 35.225 4.16 35.435 6.12 ; 
            RECT 35.64 3.79 35.85 4.05 ; 
            RECT 36.055 4.16 36.265 6.12 ; 
            RECT 36.47 3.79 36.68 4.05 ; 
            RECT 36.885 4.16 37.095 6.12 ; 
            RECT 37.3 3.79 37.51 4.05 ; 
            RECT 37.715 4.16 37.925 6.12 ; 
            RECT 39.435 0.61 39.645 1.55 ; 
            RECT 39.85 1.67 40.06 1.93 ; 
            RECT 40.265 0.61 40.475 1.55 ; 
            RECT 40.68 1.67 40.89 1.93 ; 
            RECT 41.095 0.61 41.305 1.55 ; 
            RECT 41.51 1.67 41.72 1.93 ; 
            RECT 41.925 0.61 42.135 1.55 ; 
            RECT 42.435 0.61 42.645 1.55 ; 
            RECT 42.85 1.67 43.06 1.93 ; 
            RECT 43.265 0.61 43.475 1.55 ; 
            RECT 43.68 1.67 43.89 1.93 ; 
            RECT 44.095 0.61 44.305 1.55 ; 
            RECT 45.815 4.16 46.025 6.12 ; 
            RECT 46.23 3.79 46.44 4.05 ; 
            RECT 46.645 4.16 46.855 6.12 ; 
            RECT 47.06 3.79 47.27 4.05 ; 
            RECT 47.475 4.16 47.685 6.12 ; 
            RECT 47.89 3.79 48.1 4.05 ; 
            RECT 48.305 4.16 48.515 6.12 ; 
            RECT 50.025 0.61 50.235 1.55 ; 
            RECT 50.44 1.67 50.65 1.93 ; 
            RECT 50.855 0.61 51.065 1.55 ; 
            RECT 51.27 1.67 51.48 1.93 ; 
            RECT 51.685 0.61 51.895 1.55 ; 
            RECT 52.1 1.67 52.31 1.93 ; 
            RECT 52.515 0.61 52.725 1.55 ; 
            RECT 53.025 0.61 53.235 1.55 ; 
            RECT 53.44 1.67 53.65 1.93 ; 
            RECT 53.855 0.61 54.065 1.55 ; 
            RECT 54.27 1.67 54.48 1.93 ; 
            RECT 54.685 0.61 54.895 1.55 ; 
            RECT 55.845 0.61 56.055 1.55 ; 
            RECT 56.26 1.67 56.47 1.93 ; 
            RECT 56.675 0.61 56.885 1.55 ; 
            RECT 57.09 1.67 57.3 1.93 ; 
            RECT 57.505 0.61 57.715 1.55 ; 
            RECT 58.315 4.16 58.525 6.12 ; 
            RECT 58.73 3.79 58.94 4.05 ; 
            RECT 59.145 4.16 59.355 6.12 ; 
            RECT 59.56 3.79 59.77 4.05 ; 
            RECT 59.975 4.16 60.185 6.12 ; 
            RECT 4.435 0 4.645 1.55 ; 
            RECT 6.905 4.16 7.115 6.72 ; 
            RECT 9.935 4.16 10.145 6.72 ; 
            RECT 11.595 4.16 11.805 6.72 ; 
            RECT 14.145 0 14.355 1.55 ; 
            RECT 17.975 0 18.185 1.55 ; 
            RECT 20.525 4.16 20.735 6.72 ; 
            RECT 22.185 4.16 22.395 6.72 ; 
            RECT 25.565 0 25.775 1.55 ; 
            RECT 26.905 0 27.115 1.55 ; 
            RECT 30.555 0 30.765 1.55 ; 
            RECT 33.025 4.16 33.235 6.72 ; 
            RECT 36.055 4.16 36.265 6.72 ; 
            RECT 37.715 4.16 37.925 6.72 ; 
            RECT 40.265 0 40.475 1.55 ; 
            RECT 44.095 0 44.305 1.55 ; 
            RECT 46.645 4.16 46.855 6.72 ; 
            RECT 48.305 4.16 48.515 6.72 ; 
            RECT 51.685 0 51.895 1.55 ; 
            RECT 53.025 0 53.235 1.55 ; 
            RECT 56.675 0 56.885 1.55 ; 
            RECT 59.145 4.16 59.355 6.72 ; 
            RECT 2.775 1.955 2.985 6.025 ; 
            RECT 2.775 1.955 2.985 2.245 ; 
            RECT 4.02 1.67 4.23 2.245 ; 
            RECT 4.02 1.955 4.23 2.245 ; 
            RECT 6.49 1.955 6.7 4.05 ; 
            RECT 6.49 1.955 6.7 2.245 ; 
            RECT 41.51 1.67 41.72 2.245 ; 
            RECT 41.51 1.955 41.72 2.245 ; 
            RECT 42.85 1.67 43.06 2.245 ; 
            RECT 42.85 1.955 43.06 2.245 ; 
            RECT 50.44 1.67 50.65 2.245 ; 
            RECT 50.44 1.955 50.65 2.245 ; 
            RECT 54.27 1.67 54.48 2.245 ; 
            RECT 54.27 1.955 54.48 2.245 ; 
            RECT 11.18 2.375 11.39 4.05 ; 
            RECT 11.18 2.375 11.39 2.665 ; 
            RECT 21.77 2.375 21.98 4.05 ; 
            RECT 21.77 2.375 21.98 2.665 ; 
            RECT 37.3 2.375 37.51 4.05 ; 
            RECT 37.3 2.375 37.51 2.665 ; 
            RECT 47.89 2.375 48.1 4.05 ; 
            RECT 47.89 2.375 48.1 2.665 ; 
            RECT 56.26 1.67 56.47 2.665 ; 
            RECT 56.26 2.375 56.47 2.665 ; 
            RECT 58.73 2.375 58.94 4.05 ; 
            RECT 58.73 2.375 58.94 2.665 ; 
            RECT 61.335 2.375 61.545 6.025 ; 
            RECT 61.335 2.375 61.545 2.665 ; 
            RECT 13.73 1.67 13.94 3.085 ; 
            RECT 13.73 2.795 13.94 3.085 ; 
            RECT 25.98 1.67 26.19 3.085 ; 
            RECT 25.98 2.795 26.19 3.085 ; 
            RECT 39.85 1.67 40.06 3.085 ; 
            RECT 39.85 2.795 40.06 3.085 ; 
            RECT 52.1 1.67 52.31 3.085 ; 
            RECT 52.1 2.795 52.31 3.085 ; 
            RECT 55.845 0.61 56.055 3.085 ; 
            RECT 55.845 2.795 56.055 3.085 ; 
            RECT 58.315 2.795 58.525 6.12 ; 
            RECT 58.315 2.795 58.525 3.085 ; 
            RECT 3.605 0.61 3.815 3.505 ; 
            RECT 3.605 3.215 3.815 3.505 ; 
            RECT 6.075 3.215 6.285 6.12 ; 
            RECT 6.075 3.215 6.285 3.505 ; 
            RECT 15.39 1.67 15.6 3.505 ; 
            RECT 15.39 3.215 15.6 3.505 ; 
            RECT 16.73 1.67 16.94 3.505 ; 
            RECT 16.73 3.215 16.94 3.505 ; 
            RECT 24.32 1.67 24.53 3.505 ; 
            RECT 24.32 3.215 24.53 3.505 ; 
            RECT 28.15 1.67 28.36 3.505 ; 
            RECT 28.15 3.215 28.36 3.505 ; 
            RECT 9.105 1.535 9.315 6.12 ; 
            RECT 9.105 1.535 9.315 1.825 ; 
            RECT 10.35 1.535 10.56 4.05 ; 
            RECT 10.35 1.535 10.56 1.825 ; 
            RECT 13.315 0.61 13.525 1.825 ; 
            RECT 13.315 1.535 13.525 1.825 ; 
            RECT 14.975 0.61 15.185 1.825 ; 
            RECT 14.975 1.535 15.185 1.825 ; 
            RECT 27.32 1.535 27.53 1.965 ; 
            RECT 27.32 1.535 27.53 1.825 ; 
            RECT 30.97 1.535 31.18 1.965 ; 
            RECT 30.97 1.535 31.18 1.825 ; 
            RECT 33.44 1.535 33.65 4.05 ; 
            RECT 33.44 1.535 33.65 1.825 ; 
            RECT 31.385 0.61 31.595 3.505 ; 
            RECT 31.385 3.215 31.595 3.505 ; 
            RECT 33.855 3.215 34.065 6.12 ; 
            RECT 33.855 3.215 34.065 3.505 ; 
            RECT 42.435 0.61 42.645 3.505 ; 
            RECT 42.435 3.215 42.645 3.505 ; 
            RECT 54.685 0.61 54.895 3.505 ; 
            RECT 54.685 3.215 54.895 3.505 ; 
            RECT 5.265 0.61 5.475 3.925 ; 
            RECT 5.265 3.635 5.475 3.925 ; 
            RECT 7.735 3.635 7.945 6.12 ; 
            RECT 7.735 3.635 7.945 3.925 ; 
            RECT 16.315 0.61 16.525 3.925 ; 
            RECT 16.315 3.635 16.525 3.925 ; 
            RECT 28.565 0.61 28.775 3.925 ; 
            RECT 28.565 3.635 28.775 3.925 ; 
            RECT 36.885 1.535 37.095 6.12 ; 
            RECT 36.885 1.535 37.095 1.825 ; 
            RECT 40.68 1.535 40.89 1.965 ; 
            RECT 40.68 1.535 40.89 1.825 ; 
            RECT 43.265 0.61 43.475 1.825 ; 
            RECT 43.265 1.535 43.475 1.825 ; 
            RECT 46.23 1.535 46.44 4.05 ; 
            RECT 46.23 1.535 46.44 1.825 ; 
            RECT 57.09 1.535 57.3 1.965 ; 
            RECT 57.09 1.535 57.3 1.825 ; 
            RECT 59.56 1.535 59.77 4.05 ; 
            RECT 59.56 1.535 59.77 1.825 ; 
            RECT 1.335 1.115 1.545 6.025 ; 
            RECT 1.335 1.115 1.545 1.405 ; 
            RECT 4.85 1.115 5.06 1.93 ; 
            RECT 4.85 1.115 5.06 1.405 ; 
            RECT 7.32 1.115 7.53 4.05 ; 
            RECT 7.32 1.115 7.53 1.405 ; 
            RECT 15.805 0.61 16.015 1.55 ; 
            RECT 15.805 1.115 16.015 1.405 ; 
            RECT 23.905 0.61 24.115 1.55 ; 
            RECT 23.905 1.115 24.115 1.405 ; 
            RECT 10.765 4.055 10.975 6.12 ; 
            RECT 10.765 4.055 10.975 4.345 ; 
            RECT 14.56 1.67 14.77 4.345 ; 
            RECT 14.56 4.055 14.77 4.345 ; 
            RECT 17.145 0.61 17.355 4.345 ; 
            RECT 17.145 4.055 17.355 4.345 ; 
            RECT 20.11 3.79 20.32 4.345 ; 
            RECT 20.11 4.055 20.32 4.345 ; 
            RECT 30.14 1.67 30.35 4.345 ; 
            RECT 30.14 4.055 30.35 4.345 ; 
            RECT 32.61 3.79 32.82 4.345 ; 
            RECT 32.61 4.055 32.82 4.345 ; 
            RECT 29.725 0.61 29.935 3.925 ; 
            RECT 29.725 3.635 29.935 3.925 ; 
            RECT 32.195 3.635 32.405 6.12 ; 
            RECT 32.195 3.635 32.405 3.925 ; 
            RECT 41.925 0.61 42.135 3.925 ; 
            RECT 41.925 3.635 42.135 3.925 ; 
            RECT 50.025 0.61 50.235 3.925 ; 
            RECT 50.025 3.635 50.235 3.925 ; 
            RECT 9.52 0.695 9.73 4.05 ; 
            RECT 9.52 0.695 9.73 0.985 ; 
            RECT 21.355 0.695 21.565 6.12 ; 
            RECT 21.355 0.695 21.565 0.985 ; 
            RECT 25.15 0.695 25.36 1.93 ; 
            RECT 25.15 0.695 25.36 0.985 ; 
            RECT 27.735 0.61 27.945 1.55 ; 
            RECT 27.735 0.695 27.945 0.985 ; 
            RECT 35.225 1.115 35.435 6.12 ; 
            RECT 35.225 1.115 35.435 1.405 ; 
            RECT 36.47 1.115 36.68 4.05 ; 
            RECT 36.47 1.115 36.68 1.405 ; 
            RECT 39.435 0.61 39.645 1.55 ; 
            RECT 39.435 1.115 39.645 1.405 ; 
            RECT 41.095 0.61 41.305 1.55 ; 
            RECT 41.095 1.115 41.305 1.405 ; 
            RECT 53.44 1.115 53.65 1.93 ; 
            RECT 53.44 1.115 53.65 1.405 ; 
            RECT 35.64 3.79 35.85 4.345 ; 
            RECT 35.64 4.055 35.85 4.345 ; 
            RECT 47.475 4.055 47.685 6.12 ; 
            RECT 47.475 4.055 47.685 4.345 ; 
            RECT 51.27 1.67 51.48 4.345 ; 
            RECT 51.27 4.055 51.48 4.345 ; 
            RECT 53.855 0.61 54.065 4.345 ; 
            RECT 53.855 4.055 54.065 4.345 ; 
            RECT 17.56 1.67 17.77 4.765 ; 
            RECT 17.56 4.475 17.77 4.765 ; 
            RECT 19.695 4.16 19.905 6.12 ; 
            RECT 19.695 4.475 19.905 4.765 ; 
            RECT 20.94 3.79 21.15 4.765 ; 
            RECT 20.94 4.475 21.15 4.765 ; 
            RECT 24.735 0.61 24.945 4.765 ; 
            RECT 24.735 4.475 24.945 4.765 ; 
            RECT 26.395 0.61 26.605 4.765 ; 
            RECT 26.395 4.475 26.605 4.765 ; 
            RECT 43.68 0.695 43.89 1.93 ; 
            RECT 43.68 0.695 43.89 0.985 ; 
            RECT 45.815 0.695 46.025 6.12 ; 
            RECT 45.815 0.695 46.025 0.985 ; 
            RECT 47.06 0.695 47.27 4.05 ; 
            RECT 47.06 0.695 47.27 0.985 ; 
            RECT 50.855 0.61 51.065 1.55 ; 
            RECT 50.855 0.695 51.065 0.985 ; 
            RECT 52.515 0.61 52.725 1.55 ; 
            RECT 52.515 0.695 52.725 0.985 ; 
            RECT 57.505 0.61 57.715 2.245 ; 
            RECT 57.505 1.955 57.715 2.245 ; 
            RECT 59.975 1.955 60.185 6.12 ; 
            RECT 59.975 1.955 60.185 2.245 ; 
            RECT 62.775 1.955 62.985 6.025 ; 
            RECT 62.775 1.955 62.985 2.245 ; 
        LAYER Via1 ;
            RECT 2.785 2.005 2.975 2.195 ; 
            RECT 4.03 2.005 4.22 2.195 ; 
            RECT 6.5 2.005 6.69 2.195 ; 
            RECT 41.52 2.005 41.71 2.195 ; 
            RECT 42.86 2.005 43.05 2.195 ; 
            RECT 50.45 2.005 50.64 2.195 ; 
            RECT 54.28 2.005 54.47 2.195 ; 
            RECT 11.19 2.425 11.38 2.615 ; 
            RECT 21.78 2.425 21.97 2.615 ; 
            RECT 37.31 2.425 37.5 2.615 ; 
            RECT 47.9 2.425 48.09 2.615 ; 
            RECT 56.27 2.425 56.46 2.615 ; 
            RECT 58.74 2.425 58.93 2.615 ; 
            RECT 61.345 2.425 61.535 2.615 ; 
            RECT 13.74 2.845 13.93 3.035 ; 
            RECT 25.99 2.845 26.18 3.035 ; 
            RECT 39.86 2.845 40.05 3.035 ; 
            RECT 52.11 2.845 52.3 3.035 ; 
            RECT 55.855 2.845 56.045 3.035 ; 
            RECT 58.325 2.845 58.515 3.035 ; 
            RECT 3.615 3.265 3.805 3.455 ; 
            RECT 6.085 3.265 6.275 3.455 ; 
            RECT 15.4 3.265 15.59 3.455 ; 
            RECT 16.74 3.265 16.93 3.455 ; 
            RECT 24.33 3.265 24.52 3.455 ; 
            RECT 28.16 3.265 28.35 3.455 ; 
            RECT 9.115 1.585 9.305 1.775 ; 
            RECT 10.36 1.585 10.55 1.775 ; 
            RECT 13.325 1.585 13.515 1.775 ; 
            RECT 14.985 1.585 15.175 1.775 ; 
            RECT 27.33 1.585 27.52 1.775 ; 
            RECT 30.98 1.585 31.17 1.775 ; 
            RECT 33.45 1.585 33.64 1.775 ; 
            RECT 31.395 3.265 31.585 3.455 ; 
            RECT 33.865 3.265 34.055 3.455 ; 
            RECT 42.445 3.265 42.635 3.455 ; 
            RECT 54.695 3.265 54.885 3.455 ; 
            RECT 5.275 3.685 5.465 3.875 ; 
            RECT 7.745 3.685 7.935 3.875 ; 
            RECT 16.325 3.685 16.515 3.875 ; 
            RECT 28.575 3.685 28.765 3.875 ; 
            RECT 36.895 1.585 37.085 1.775 ; 
            RECT 40.69 1.585 40.88 1.775 ; 
            RECT 43.275 1.585 43.465 1.775 ; 
            RECT 46.24 1.585 46.43 1.775 ; 
            RECT 57.1 1.585 57.29 1.775 ; 
            RECT 59.57 1.585 59.76 1.775 ; 
            RECT 1.345 1.165 1.535 1.355 ; 
            RECT 4.86 1.165 5.05 1.355 ; 
            RECT 7.33 1.165 7.52 1.355 ; 
            RECT 15.815 1.165 16.005 1.355 ; 
            RECT 23.915 1.165 24.105 1.355 ; 
            RECT 10.775 4.105 10.965 4.295 ; 
            RECT 14.57 4.105 14.76 4.295 ; 
            RECT 17.155 4.105 17.345 4.295 ; 
            RECT 20.12 4.105 20.31 4.295 ; 
            RECT 30.15 4.105 30.34 4.295 ; 
            RECT 32.62 4.105 32.81 4.295 ; 
            RECT 29.735 3.685 29.925 3.875 ; 
            RECT 32.205 3.685 32.395 3.875 ; 
            RECT 41.935 3.685 42.125 3.875 ; 
            RECT 50.035 3.685 50.225 3.875 ; 
            RECT 9.53 0.745 9.72 0.935 ; 
            RECT 21.365 0.745 21.555 0.935 ; 
            RECT 25.16 0.745 25.35 0.935 ; 
            RECT 27.745 0.745 27.935 0.935 ; 
            RECT 35.235 1.165 35.425 1.355 ; 
            RECT 36.48 1.165 36.67 1.355 ; 
            RECT 39.445 1.165 39.635 1.355 ; 
            RECT 41.105 1.165 41.295 1.355 ; 
            RECT 53.45 1.165 53.64 1.355 ; 
            RECT 35.65 4.105 35.84 4.295 ; 
            RECT 47.485 4.105 47.675 4.295 ; 
            RECT 51.28 4.105 51.47 4.295 ; 
            RECT 53.865 4.105 54.055 4.295 ; 
            RECT 17.57 4.525 17.76 4.715 ; 
            RECT 19.705 4.525 19.895 4.715 ; 
            RECT 20.95 4.525 21.14 4.715 ; 
            RECT 24.745 4.525 24.935 4.715 ; 
            RECT 26.405 4.525 26.595 4.715 ; 
            RECT 43.69 0.745 43.88 0.935 ; 
            RECT 45.825 0.745 46.015 0.935 ; 
            RECT 47.07 0.745 47.26 0.935 ; 
            RECT 50.865 0.745 51.055 0.935 ; 
            RECT 52.525 0.745 52.715 0.935 ; 
            RECT 57.515 2.005 57.705 2.195 ; 
            RECT 59.985 2.005 60.175 2.195 ; 
            RECT 62.785 2.005 62.975 2.195 ; 
        LAYER Metal2 ;
            RECT 2.735 2 3.025 2.2 ; 
            RECT 3.98 2 4.27 2.2 ; 
            RECT 6.45 2 6.74 2.2 ; 
            RECT 41.47 2 41.76 2.2 ; 
            RECT 42.81 2 43.1 2.2 ; 
            RECT 50.4 2 50.69 2.2 ; 
            RECT 54.23 2 54.52 2.2 ; 
            RECT 2.735 2 54.52 2.2 ; 
            RECT 11.14 2.42 11.43 2.62 ; 
            RECT 21.73 2.42 22.02 2.62 ; 
            RECT 37.26 2.42 37.55 2.62 ; 
            RECT 47.85 2.42 48.14 2.62 ; 
            RECT 56.22 2.42 56.51 2.62 ; 
            RECT 58.69 2.42 58.98 2.62 ; 
            RECT 61.295 2.42 61.585 2.62 ; 
            RECT 11.14 2.42 61.585 2.62 ; 
            RECT 13.69 2.84 13.98 3.04 ; 
            RECT 25.94 2.84 26.23 3.04 ; 
            RECT 39.81 2.84 40.1 3.04 ; 
            RECT 52.06 2.84 52.35 3.04 ; 
            RECT 55.805 2.84 56.095 3.04 ; 
            RECT 58.275 2.84 58.565 3.04 ; 
            RECT 13.69 2.84 58.565 3.04 ; 
            RECT 3.565 3.26 3.855 3.46 ; 
            RECT 6.035 3.26 6.325 3.46 ; 
            RECT 15.35 3.26 15.64 3.46 ; 
            RECT 16.69 3.26 16.98 3.46 ; 
            RECT 24.28 3.26 24.57 3.46 ; 
            RECT 28.11 3.26 28.4 3.46 ; 
            RECT 3.565 3.26 28.4 3.46 ; 
            RECT 9.065 1.58 9.355 1.78 ; 
            RECT 10.31 1.58 10.6 1.78 ; 
            RECT 13.275 1.58 13.565 1.78 ; 
            RECT 14.935 1.58 15.225 1.78 ; 
            RECT 27.28 1.58 27.57 1.78 ; 
            RECT 30.93 1.58 31.22 1.78 ; 
            RECT 33.4 1.58 33.69 1.78 ; 
            RECT 9.065 1.58 33.69 1.78 ; 
            RECT 31.345 3.26 31.635 3.46 ; 
            RECT 33.815 3.26 34.105 3.46 ; 
            RECT 42.395 3.26 42.685 3.46 ; 
            RECT 54.645 3.26 54.935 3.46 ; 
            RECT 31.345 3.26 54.935 3.46 ; 
            RECT 5.225 3.68 5.515 3.88 ; 
            RECT 7.695 3.68 7.985 3.88 ; 
            RECT 16.275 3.68 16.565 3.88 ; 
            RECT 28.525 3.68 28.815 3.88 ; 
            RECT 5.225 3.68 28.815 3.88 ; 
            RECT 36.845 1.58 37.135 1.78 ; 
            RECT 40.64 1.58 40.93 1.78 ; 
            RECT 43.225 1.58 43.515 1.78 ; 
            RECT 46.19 1.58 46.48 1.78 ; 
            RECT 57.05 1.58 57.34 1.78 ; 
            RECT 59.52 1.58 59.81 1.78 ; 
            RECT 36.845 1.58 59.81 1.78 ; 
            RECT 1.295 1.16 1.585 1.36 ; 
            RECT 4.81 1.16 5.1 1.36 ; 
            RECT 7.28 1.16 7.57 1.36 ; 
            RECT 15.765 1.16 16.055 1.36 ; 
            RECT 23.865 1.16 24.155 1.36 ; 
            RECT 1.295 1.16 24.155 1.36 ; 
            RECT 10.725 4.1 11.015 4.3 ; 
            RECT 14.52 4.1 14.81 4.3 ; 
            RECT 17.105 4.1 17.395 4.3 ; 
            RECT 20.07 4.1 20.36 4.3 ; 
            RECT 30.1 4.1 30.39 4.3 ; 
            RECT 32.57 4.1 32.86 4.3 ; 
            RECT 10.725 4.1 32.86 4.3 ; 
            RECT 29.685 3.68 29.975 3.88 ; 
            RECT 32.155 3.68 32.445 3.88 ; 
            RECT 41.885 3.68 42.175 3.88 ; 
            RECT 49.985 3.68 50.275 3.88 ; 
            RECT 29.685 3.68 50.275 3.88 ; 
            RECT 9.48 0.74 9.77 0.94 ; 
            RECT 21.315 0.74 21.605 0.94 ; 
            RECT 25.11 0.74 25.4 0.94 ; 
            RECT 27.695 0.74 27.985 0.94 ; 
            RECT 9.48 0.74 27.985 0.94 ; 
            RECT 35.185 1.16 35.475 1.36 ; 
            RECT 36.43 1.16 36.72 1.36 ; 
            RECT 39.395 1.16 39.685 1.36 ; 
            RECT 41.055 1.16 41.345 1.36 ; 
            RECT 53.4 1.16 53.69 1.36 ; 
            RECT 35.185 1.16 53.69 1.36 ; 
            RECT 35.6 4.1 35.89 4.3 ; 
            RECT 47.435 4.1 47.725 4.3 ; 
            RECT 51.23 4.1 51.52 4.3 ; 
            RECT 53.815 4.1 54.105 4.3 ; 
            RECT 35.6 4.1 54.105 4.3 ; 
            RECT 17.52 4.52 17.81 4.72 ; 
            RECT 19.655 4.52 19.945 4.72 ; 
            RECT 20.9 4.52 21.19 4.72 ; 
            RECT 24.695 4.52 24.985 4.72 ; 
            RECT 26.355 4.52 26.645 4.72 ; 
            RECT 17.52 4.52 26.645 4.72 ; 
            RECT 43.64 0.74 43.93 0.94 ; 
            RECT 45.775 0.74 46.065 0.94 ; 
            RECT 47.02 0.74 47.31 0.94 ; 
            RECT 50.815 0.74 51.105 0.94 ; 
            RECT 52.475 0.74 52.765 0.94 ; 
            RECT 43.64 0.74 52.765 0.94 ; 
            RECT 57.465 2 57.755 2.2 ; 
            RECT 59.935 2 60.225 2.2 ; 
            RECT 62.735 2 63.025 2.2 ; 
            RECT 57.465 2 63.025 2.2 ; 
    END 
END apron_dice_dfrq_1 
MACRO apron_tap
    CLASS CORE WELLTAP ;
    FOREIGN apron_tap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 0.96 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 0.96 6.96 ; 
        END 
    END VDD 
END apron_tap 
MACRO apron_fill_1
    CLASS CORE SPACER ;
    FOREIGN apron_fill_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 0.48 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 0.48 6.96 ; 
        END 
    END VDD 
END apron_fill_1 
MACRO apron_fill_2
    CLASS CORE SPACER ;
    FOREIGN apron_fill_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 0.96 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 0.96 6.96 ; 
        END 
    END VDD 
END apron_fill_2 
MACRO apron_fill_4
    CLASS CORE SPACER ;
    FOREIGN apron_fill_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 1.92 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 1.92 6.96 ; 
        END 
    END VDD 
END apron_fill_4 
END LIBRARY 

