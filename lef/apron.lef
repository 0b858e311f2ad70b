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
MACRO apron_dfrq_1
    CLASS CORE  ;
    FOREIGN apron_dfrq_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.96 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 12.96 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 12.96 6.96 ; 
        END 
    END VDD 
    PIN RESET_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.57 2.795 1.105 3.505 ; 
        END 
    END RESET_B 
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.295 2.795 1.61 3.505 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.255 2.795 2.545 3.505 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.335 0.695 12.685 1.405 ; 
        END 
    END Q 
    OBS 
        LAYER Metal1 ;
            RECT 0.155 0.61 0.365 1.55 ; 
            RECT 0.155 4.16 0.365 6.12 ; 
            RECT 0.57 2.81 0.78 3.07 ; 
            RECT 0.985 0.61 1.195 1.55 ; 
            RECT 0.985 4.16 1.195 6.12 ; 
            RECT 1.4 2.81 1.61 3.07 ; 
            RECT 1.815 0.61 2.025 1.55 ; 
            RECT 1.815 4.16 2.025 6.12 ; 
            RECT 2.325 0.61 2.535 1.55 ; 
            RECT 2.325 4.16 2.535 6.12 ; 
            RECT 2.74 1.67 2.95 1.93 ; 
            RECT 2.74 3.79 2.95 4.05 ; 
            RECT 3.155 0.61 3.365 1.55 ; 
            RECT 3.155 4.16 3.365 6.12 ; 
            RECT 3.57 1.67 3.78 1.93 ; 
            RECT 3.57 3.79 3.78 4.05 ; 
            RECT 4.4 3.23 4.61 3.49 ; 
            RECT 4.815 0.61 5.025 1.55 ; 
            RECT 4.815 4.16 5.025 6.12 ; 
            RECT 5.23 1.97 5.44 2.23 ; 
            RECT 5.645 4.16 5.855 6.12 ; 
            RECT 6.06 2.81 6.27 3.07 ; 
            RECT 6.475 0.61 6.685 1.55 ; 
            RECT 6.475 4.16 6.685 6.12 ; 
            RECT 6.985 0.61 7.195 1.55 ; 
            RECT 6.985 4.16 7.195 6.12 ; 
            RECT 7.4 1.67 7.61 1.93 ; 
            RECT 7.4 3.79 7.61 4.05 ; 
            RECT 7.815 0.61 8.025 1.55 ; 
            RECT 7.815 4.16 8.025 6.12 ; 
            RECT 8.23 1.67 8.44 1.93 ; 
            RECT 8.23 3.79 8.44 4.05 ; 
            RECT 9.06 3.23 9.27 3.49 ; 
            RECT 9.475 0.61 9.685 1.55 ; 
            RECT 9.475 4.16 9.685 6.12 ; 
            RECT 9.89 2.39 10.1 2.65 ; 
            RECT 10.305 0.61 10.515 1.55 ; 
            RECT 10.72 2.81 10.93 3.07 ; 
            RECT 11.135 0.61 11.345 1.55 ; 
            RECT 11.135 4.16 11.345 6.12 ; 
            RECT 11.645 0.61 11.855 1.55 ; 
            RECT 11.645 4.16 11.855 6.12 ; 
            RECT 12.06 2.81 12.27 3.07 ; 
            RECT 12.475 0.61 12.685 1.55 ; 
            RECT 12.475 4.16 12.685 6.12 ; 
            RECT 0.985 0 1.195 1.55 ; 
            RECT 0.985 4.16 1.195 6.72 ; 
            RECT 4.815 0 5.025 1.55 ; 
            RECT 4.815 4.16 5.025 6.72 ; 
            RECT 6.475 4.16 6.685 6.72 ; 
            RECT 9.475 0 9.685 1.55 ; 
            RECT 9.475 4.16 9.685 6.72 ; 
            RECT 11.135 0 11.345 1.55 ; 
            RECT 11.645 0 11.855 1.55 ; 
            RECT 11.645 4.16 11.855 6.72 ; 
            RECT 0.155 0.61 0.365 6.12 ; 
            RECT 1.815 0.61 2.025 6.12 ; 
            RECT 2.325 0.61 2.535 6.12 ; 
            RECT 3.155 0.61 3.365 6.12 ; 
            RECT 6.985 0.61 7.195 6.12 ; 
            RECT 7.815 0.61 8.025 6.12 ; 
            RECT 12.475 0.61 12.685 6.12 ; 
            RECT 1.4 0.695 1.61 3.07 ; 
            RECT 1.4 0.695 1.61 0.985 ; 
            RECT 3.57 0.695 3.78 1.93 ; 
            RECT 3.57 0.695 3.78 0.985 ; 
            RECT 7.4 0.695 7.61 1.93 ; 
            RECT 7.4 0.695 7.61 0.985 ; 
            RECT 1.4 2.81 1.61 5.185 ; 
            RECT 1.4 4.895 1.61 5.185 ; 
            RECT 2.74 3.79 2.95 5.185 ; 
            RECT 2.74 4.895 2.95 5.185 ; 
            RECT 8.23 3.79 8.44 5.185 ; 
            RECT 8.23 4.895 8.44 5.185 ; 
            RECT 1.815 0.61 2.025 1.55 ; 
            RECT 1.815 1.115 2.025 1.405 ; 
            RECT 2.74 1.115 2.95 1.93 ; 
            RECT 2.74 1.115 2.95 1.405 ; 
            RECT 8.23 1.115 8.44 1.93 ; 
            RECT 8.23 1.115 8.44 1.405 ; 
            RECT 1.815 4.16 2.025 6.12 ; 
            RECT 1.815 5.315 2.025 5.605 ; 
            RECT 3.57 3.79 3.78 5.605 ; 
            RECT 3.57 5.315 3.78 5.605 ; 
            RECT 7.4 3.79 7.61 5.605 ; 
            RECT 7.4 5.315 7.61 5.605 ; 
            RECT 0.57 1.955 0.78 3.07 ; 
            RECT 0.57 1.955 0.78 2.245 ; 
            RECT 5.23 1.955 5.44 2.385 ; 
            RECT 5.23 1.955 5.44 2.245 ; 
            RECT 0.155 0.61 0.365 2.665 ; 
            RECT 0.155 2.375 0.365 2.665 ; 
            RECT 9.89 2.375 10.1 2.805 ; 
            RECT 9.89 2.375 10.1 2.665 ; 
            RECT 3.155 0.61 3.365 3.085 ; 
            RECT 3.155 2.795 3.365 3.085 ; 
            RECT 6.06 2.795 6.27 3.225 ; 
            RECT 6.06 2.795 6.27 3.085 ; 
            RECT 4.4 3.215 4.61 3.645 ; 
            RECT 4.4 3.215 4.61 3.505 ; 
            RECT 5.645 3.215 5.855 6.12 ; 
            RECT 5.645 3.215 5.855 3.505 ; 
            RECT 6.475 0.61 6.685 3.505 ; 
            RECT 6.985 0.61 7.195 3.505 ; 
            RECT 6.475 3.215 7.195 3.505 ; 
            RECT 6.475 3.215 6.685 3.505 ; 
            RECT 7.815 0.61 8.025 3.085 ; 
            RECT 7.815 2.795 8.025 3.085 ; 
            RECT 10.72 2.795 10.93 3.225 ; 
            RECT 10.72 2.795 10.93 3.085 ; 
            RECT 12.06 2.795 12.27 3.225 ; 
            RECT 12.06 2.795 12.27 3.085 ; 
            RECT 9.06 3.215 9.27 3.645 ; 
            RECT 9.06 3.215 9.27 3.505 ; 
            RECT 10.305 0.61 10.515 3.505 ; 
            RECT 10.305 3.215 10.515 3.505 ; 
            RECT 11.135 3.215 11.345 6.12 ; 
            RECT 11.135 3.215 11.345 3.505 ; 
        LAYER Via1 ;
            RECT 1.41 0.745 1.6 0.935 ; 
            RECT 3.58 0.745 3.77 0.935 ; 
            RECT 7.41 0.745 7.6 0.935 ; 
            RECT 1.41 4.945 1.6 5.135 ; 
            RECT 2.75 4.945 2.94 5.135 ; 
            RECT 8.24 4.945 8.43 5.135 ; 
            RECT 1.825 1.165 2.015 1.355 ; 
            RECT 2.75 1.165 2.94 1.355 ; 
            RECT 8.24 1.165 8.43 1.355 ; 
            RECT 1.825 5.365 2.015 5.555 ; 
            RECT 3.58 5.365 3.77 5.555 ; 
            RECT 7.41 5.365 7.6 5.555 ; 
            RECT 0.58 2.005 0.77 2.195 ; 
            RECT 5.24 2.005 5.43 2.195 ; 
            RECT 0.165 2.425 0.355 2.615 ; 
            RECT 9.9 2.425 10.09 2.615 ; 
            RECT 3.165 2.845 3.355 3.035 ; 
            RECT 6.07 2.845 6.26 3.035 ; 
            RECT 4.41 3.265 4.6 3.455 ; 
            RECT 5.655 3.265 5.845 3.455 ; 
            RECT 6.485 3.265 6.675 3.455 ; 
            RECT 7.825 2.845 8.015 3.035 ; 
            RECT 10.73 2.845 10.92 3.035 ; 
            RECT 12.07 2.845 12.26 3.035 ; 
            RECT 9.07 3.265 9.26 3.455 ; 
            RECT 10.315 3.265 10.505 3.455 ; 
            RECT 11.145 3.265 11.335 3.455 ; 
        LAYER Metal2 ;
            RECT 1.36 0.74 1.65 0.94 ; 
            RECT 3.53 0.74 3.82 0.94 ; 
            RECT 7.36 0.74 7.65 0.94 ; 
            RECT 1.36 0.74 7.65 0.94 ; 
            RECT 1.36 4.94 1.65 5.14 ; 
            RECT 2.7 4.94 2.99 5.14 ; 
            RECT 8.19 4.94 8.48 5.14 ; 
            RECT 1.36 4.94 8.48 5.14 ; 
            RECT 1.775 1.16 2.065 1.36 ; 
            RECT 2.7 1.16 2.99 1.36 ; 
            RECT 8.19 1.16 8.48 1.36 ; 
            RECT 1.775 1.16 8.48 1.36 ; 
            RECT 1.775 5.36 2.065 5.56 ; 
            RECT 3.53 5.36 3.82 5.56 ; 
            RECT 7.36 5.36 7.65 5.56 ; 
            RECT 1.775 5.36 7.65 5.56 ; 
            RECT 0.53 2 0.82 2.2 ; 
            RECT 5.19 2 5.48 2.2 ; 
            RECT 0.53 2 5.48 2.2 ; 
            RECT 0.115 2.42 0.405 2.62 ; 
            RECT 9.85 2.42 10.14 2.62 ; 
            RECT 0.115 2.42 10.14 2.62 ; 
            RECT 3.115 2.84 3.405 3.04 ; 
            RECT 6.02 2.84 6.31 3.04 ; 
            RECT 3.115 2.84 6.31 3.04 ; 
            RECT 4.36 3.26 4.65 3.46 ; 
            RECT 5.605 3.26 5.895 3.46 ; 
            RECT 6.435 3.26 6.725 3.46 ; 
            RECT 4.36 3.26 6.725 3.46 ; 
            RECT 7.775 2.84 8.065 3.04 ; 
            RECT 10.68 2.84 10.97 3.04 ; 
            RECT 12.02 2.84 12.31 3.04 ; 
            RECT 7.775 2.84 12.31 3.04 ; 
            RECT 9.02 3.26 9.31 3.46 ; 
            RECT 10.265 3.26 10.555 3.46 ; 
            RECT 11.095 3.26 11.385 3.46 ; 
            RECT 9.02 3.26 11.385 3.46 ; 
    END 
END apron_dfrq_1 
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

