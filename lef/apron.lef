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
    SIZE 72 BY 6.72 ;
    SYMMETRY X Y ;
    SITE apron_core ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.24 72 0.24 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.48 72 6.96 ; 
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
                RECT 68.975 5.315 69.265 6.025 ; 
        END 
    END RESET_B 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 70.415 5.315 70.705 6.025 ; 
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
            RECT 31.895 0.61 32.105 1.55 ; 
            RECT 32.31 1.67 32.52 1.93 ; 
            RECT 32.725 0.61 32.935 1.55 ; 
            RECT 33.14 1.67 33.35 1.93 ; 
            RECT 33.555 0.61 33.765 1.55 ; 
            RECT 34.365 4.16 34.575 6.12 ; 
            RECT 34.78 3.79 34.99 4.05 ; 
            RECT 35.195 4.16 35.405 6.12 ; 
            RECT 35.61 3.79 35.82 4.05 ; 
            RECT 36.025 4.16 36.235 6.12 ; 
            RECT 36.535 4.16 36.745 6.12 ; 
            RECT 36.95 3.79 37.16 4.05 ; 
            RECT 37.365 4.16 37.575 6.12 ; 
            RECT 37.78 3.79 37.99 4.05 ; 
            RECT 38.195 4.16 38.405 6.12 ; 
            RECT 39.565 4.16 39.775 6.12 ; 
            RECT 39.98 3.79 40.19 4.05 ; 
            RECT 40.395 4.16 40.605 6.12 ; 
            RECT 40.81 3.79 41.02 4.05 ; 
            RECT 41.225 4.16 41.435 6.12 ; 
            RECT 41.64 3.79 41.85 4.05 ; 
            RECT 42.055 4.16 42.265 6.12 ; 
            RECT 43.775 0.61 43.985 1.55 ; 
            RECT 44.19 1.67 44.4 1.93 ; 
            RECT 44.605 0.61 44.815 1.55 ; 
            RECT 45.02 1.67 45.23 1.93 ; 
            RECT 45.435 0.61 45.645 1.55 ; 
            RECT 45.85 1.67 46.06 1.93 ; 
            RECT 46.265 0.61 46.475 1.55 ; 
            RECT 46.68 1.67 46.89 1.93 ; 
            RECT 47.095 0.61 47.305 1.55 ; 
            RECT 47.605 0.61 47.815 1.55 ; 
            RECT 48.02 1.67 48.23 1.93 ; 
            RECT 48.435 0.61 48.645 1.55 ; 
            RECT 48.85 1.67 49.06 1.93 ; 
            RECT 49.265 0.61 49.475 1.55 ; 
            RECT 49.68 1.67 49.89 1.93 ; 
            RECT 50.095 0.61 50.305 1.55 ; 
            RECT 51.815 4.16 52.025 6.12 ; 
            RECT 52.23 3.79 52.44 4.05 ; 
            RECT 52.645 4.16 52.855 6.12 ; 
            RECT 53.06 3.79 53.27 4.05 ; 
            RECT 53.475 4.16 53.685 6.12 ; 
            RECT 53.89 3.79 54.1 4.05 ; 
            RECT 54.305 4.16 54.515 6.12 ; 
            RECT 56.025 0.61 56.235 1.55 ; 
            RECT 56.44 1.67 56.65 1.93 ; 
            RECT 56.855 0.61 57.065 1.55 ; 
            RECT 57.27 1.67 57.48 1.93 ; 
            RECT 57.685 0.61 57.895 1.55 ; 
            RECT 58.1 1.67 58.31 1.93 ; 
            RECT 58.515 0.61 58.725 1.55 ; 
            RECT 58.93 1.67 59.14 1.93 ; 
            RECT 59.345 0.61 59.555 1.55 ; 
            RECT 59.855 0.61 60.065 1.55 ; 
            RECT 60.27 1.67 60.48 1.93 ; 
            RECT 60.685 0.61 60.895 1.55 ; 
            RECT 61.1 1.67 61.31 1.93 ; 
            RECT 61.515 0.61 61.725 1.55 ; 
            RECT 61.93 1.67 62.14 1.93 ; 
            RECT 62.345 0.61 62.555 1.55 ; 
            RECT 63.505 0.61 63.715 1.55 ; 
            RECT 63.92 1.67 64.13 1.93 ; 
            RECT 64.335 0.61 64.545 1.55 ; 
            RECT 64.75 1.67 64.96 1.93 ; 
            RECT 65.165 0.61 65.375 1.55 ; 
            RECT 65.975 4.16 66.185 6.12 ; 
            RECT 66.39 3.79 66.6 4.05 ; 
            RECT 66.805 4.16 67.015 6.12 ; 
            RECT 67.22 3.79 67.43 4.05 ; 
            RECT 67.635 4.16 67.845 6.12 ; 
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
            RECT 32.725 0 32.935 1.55 ; 
            RECT 35.195 4.16 35.405 6.72 ; 
            RECT 37.365 4.16 37.575 6.72 ; 
            RECT 40.395 4.16 40.605 6.72 ; 
            RECT 42.055 4.16 42.265 6.72 ; 
            RECT 44.605 0 44.815 1.55 ; 
            RECT 50.095 0 50.305 1.55 ; 
            RECT 52.645 4.16 52.855 6.72 ; 
            RECT 54.305 4.16 54.515 6.72 ; 
            RECT 58.515 0 58.725 1.55 ; 
            RECT 59.855 0 60.065 1.55 ; 
            RECT 64.335 0 64.545 1.55 ; 
            RECT 66.805 4.16 67.015 6.72 ; 
            RECT 2.775 1.955 2.985 6.025 ; 
            RECT 2.775 1.955 2.985 2.245 ; 
            RECT 4.02 1.67 4.23 2.245 ; 
            RECT 4.02 1.955 4.23 2.245 ; 
            RECT 6.49 1.955 6.7 4.05 ; 
            RECT 6.49 1.955 6.7 2.245 ; 
            RECT 45.85 1.67 46.06 2.245 ; 
            RECT 45.85 1.955 46.06 2.245 ; 
            RECT 46.68 1.67 46.89 2.245 ; 
            RECT 46.68 1.955 46.89 2.245 ; 
            RECT 48.02 1.67 48.23 2.245 ; 
            RECT 48.02 1.955 48.23 2.245 ; 
            RECT 48.85 1.67 49.06 2.245 ; 
            RECT 48.85 1.955 49.06 2.245 ; 
            RECT 56.44 1.67 56.65 2.245 ; 
            RECT 56.44 1.955 56.65 2.245 ; 
            RECT 57.27 1.67 57.48 2.245 ; 
            RECT 57.27 1.955 57.48 2.245 ; 
            RECT 61.1 1.67 61.31 2.245 ; 
            RECT 61.1 1.955 61.31 2.245 ; 
            RECT 61.93 1.67 62.14 2.245 ; 
            RECT 61.93 1.955 62.14 2.245 ; 
            RECT 11.18 2.375 11.39 4.05 ; 
            RECT 11.18 2.375 11.39 2.665 ; 
            RECT 21.77 2.375 21.98 4.05 ; 
            RECT 21.77 2.375 21.98 2.665 ; 
            RECT 41.64 2.375 41.85 4.05 ; 
            RECT 41.64 2.375 41.85 2.665 ; 
            RECT 53.89 2.375 54.1 4.05 ; 
            RECT 53.89 2.375 54.1 2.665 ; 
            RECT 63.92 1.67 64.13 2.665 ; 
            RECT 63.92 2.375 64.13 2.665 ; 
            RECT 66.39 2.375 66.6 4.05 ; 
            RECT 66.39 2.375 66.6 2.665 ; 
            RECT 69.015 2.375 69.225 6.025 ; 
            RECT 69.015 2.375 69.225 2.665 ; 
            RECT 13.73 1.67 13.94 3.085 ; 
            RECT 13.73 2.795 13.94 3.085 ; 
            RECT 25.98 1.67 26.19 3.085 ; 
            RECT 25.98 2.795 26.19 3.085 ; 
            RECT 44.19 1.67 44.4 3.085 ; 
            RECT 44.19 2.795 44.4 3.085 ; 
            RECT 58.93 1.67 59.14 3.085 ; 
            RECT 58.93 2.795 59.14 3.085 ; 
            RECT 63.505 0.61 63.715 3.085 ; 
            RECT 63.505 2.795 63.715 3.085 ; 
            RECT 65.975 2.795 66.185 6.12 ; 
            RECT 65.975 2.795 66.185 3.085 ; 
            RECT 31.895 0.61 32.105 3.505 ; 
            RECT 31.895 3.215 32.105 3.505 ; 
            RECT 33.555 0.61 33.765 3.505 ; 
            RECT 33.555 3.215 33.765 3.505 ; 
            RECT 36.535 3.215 36.745 6.12 ; 
            RECT 36.535 3.215 36.745 3.505 ; 
            RECT 38.195 3.215 38.405 6.12 ; 
            RECT 38.195 3.215 38.405 3.505 ; 
            RECT 48.435 0.61 48.645 3.505 ; 
            RECT 48.435 3.215 48.645 3.505 ; 
            RECT 61.515 0.61 61.725 3.505 ; 
            RECT 61.515 3.215 61.725 3.505 ; 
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
            RECT 32.31 1.535 32.52 1.965 ; 
            RECT 32.31 1.535 32.52 1.825 ; 
            RECT 33.14 1.535 33.35 1.965 ; 
            RECT 33.14 1.535 33.35 1.825 ; 
            RECT 36.95 1.535 37.16 4.05 ; 
            RECT 36.95 1.535 37.16 1.825 ; 
            RECT 37.78 1.535 37.99 4.05 ; 
            RECT 37.78 1.535 37.99 1.825 ; 
            RECT 29.725 0.61 29.935 3.925 ; 
            RECT 29.725 3.635 29.935 3.925 ; 
            RECT 31.385 0.61 31.595 3.925 ; 
            RECT 31.385 3.635 31.595 3.925 ; 
            RECT 34.365 3.635 34.575 6.12 ; 
            RECT 34.365 3.635 34.575 3.925 ; 
            RECT 36.025 3.635 36.235 6.12 ; 
            RECT 36.025 3.635 36.235 3.925 ; 
            RECT 46.265 0.61 46.475 3.925 ; 
            RECT 46.265 3.635 46.475 3.925 ; 
            RECT 56.855 0.61 57.065 3.925 ; 
            RECT 56.855 3.635 57.065 3.925 ; 
            RECT 41.225 1.535 41.435 6.12 ; 
            RECT 41.225 1.535 41.435 1.825 ; 
            RECT 45.02 1.535 45.23 1.965 ; 
            RECT 45.02 1.535 45.23 1.825 ; 
            RECT 47.605 0.61 47.815 1.825 ; 
            RECT 47.605 1.535 47.815 1.825 ; 
            RECT 49.265 0.61 49.475 1.825 ; 
            RECT 49.265 1.535 49.475 1.825 ; 
            RECT 52.23 1.535 52.44 4.05 ; 
            RECT 52.23 1.535 52.44 1.825 ; 
            RECT 64.75 1.535 64.96 1.965 ; 
            RECT 64.75 1.535 64.96 1.825 ; 
            RECT 67.22 1.535 67.43 4.05 ; 
            RECT 67.22 1.535 67.43 1.825 ; 
            RECT 10.765 1.115 10.975 6.12 ; 
            RECT 10.765 1.115 10.975 1.405 ; 
            RECT 14.56 1.115 14.77 1.93 ; 
            RECT 14.56 1.115 14.77 1.405 ; 
            RECT 17.145 0.61 17.355 1.55 ; 
            RECT 17.145 1.115 17.355 1.405 ; 
            RECT 20.11 1.115 20.32 4.05 ; 
            RECT 20.11 1.115 20.32 1.405 ; 
            RECT 30.14 1.115 30.35 1.93 ; 
            RECT 30.14 1.115 30.35 1.405 ; 
            RECT 30.97 1.115 31.18 1.93 ; 
            RECT 30.97 1.115 31.18 1.405 ; 
            RECT 34.78 1.115 34.99 4.05 ; 
            RECT 34.78 1.115 34.99 1.405 ; 
            RECT 35.61 1.115 35.82 4.05 ; 
            RECT 35.61 1.115 35.82 1.405 ; 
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
            RECT 5.265 0.61 5.475 3.925 ; 
            RECT 5.265 3.635 5.475 3.925 ; 
            RECT 7.735 3.635 7.945 6.12 ; 
            RECT 7.735 3.635 7.945 3.925 ; 
            RECT 16.315 0.61 16.525 3.925 ; 
            RECT 16.315 3.635 16.525 3.925 ; 
            RECT 28.565 0.61 28.775 3.925 ; 
            RECT 28.565 3.635 28.775 3.925 ; 
            RECT 1.335 4.055 1.545 6.025 ; 
            RECT 1.335 4.055 1.545 4.345 ; 
            RECT 4.85 1.67 5.06 4.345 ; 
            RECT 4.85 4.055 5.06 4.345 ; 
            RECT 7.32 3.79 7.53 4.345 ; 
            RECT 7.32 4.055 7.53 4.345 ; 
            RECT 15.805 0.61 16.015 4.345 ; 
            RECT 15.805 4.055 16.015 4.345 ; 
            RECT 23.905 0.61 24.115 4.345 ; 
            RECT 23.905 4.055 24.115 4.345 ; 
            RECT 39.98 1.115 40.19 4.05 ; 
            RECT 39.98 1.115 40.19 1.405 ; 
            RECT 53.475 1.115 53.685 6.12 ; 
            RECT 53.475 1.115 53.685 1.405 ; 
            RECT 58.1 1.115 58.31 1.93 ; 
            RECT 58.1 1.115 58.31 1.405 ; 
            RECT 60.685 0.61 60.895 1.55 ; 
            RECT 60.685 1.115 60.895 1.405 ; 
            RECT 62.345 0.61 62.555 1.55 ; 
            RECT 62.345 1.115 62.555 1.405 ; 
            RECT 39.565 4.055 39.775 6.12 ; 
            RECT 39.565 4.055 39.775 4.345 ; 
            RECT 40.81 3.79 41.02 4.345 ; 
            RECT 40.81 4.055 41.02 4.345 ; 
            RECT 43.775 0.61 43.985 4.345 ; 
            RECT 43.775 4.055 43.985 4.345 ; 
            RECT 45.435 0.61 45.645 4.345 ; 
            RECT 45.435 4.055 45.645 4.345 ; 
            RECT 47.095 0.61 47.305 4.345 ; 
            RECT 47.095 4.055 47.305 4.345 ; 
            RECT 60.27 1.67 60.48 4.345 ; 
            RECT 60.27 4.055 60.48 4.345 ; 
            RECT 9.52 0.695 9.73 4.05 ; 
            RECT 9.52 0.695 9.73 0.985 ; 
            RECT 21.355 0.695 21.565 6.12 ; 
            RECT 21.355 0.695 21.565 0.985 ; 
            RECT 25.15 0.695 25.36 1.93 ; 
            RECT 25.15 0.695 25.36 0.985 ; 
            RECT 27.735 0.61 27.945 1.55 ; 
            RECT 27.735 0.695 27.945 0.985 ; 
            RECT 49.68 0.695 49.89 1.93 ; 
            RECT 49.68 0.695 49.89 0.985 ; 
            RECT 51.815 0.695 52.025 6.12 ; 
            RECT 51.815 0.695 52.025 0.985 ; 
            RECT 53.06 0.695 53.27 4.05 ; 
            RECT 53.06 0.695 53.27 0.985 ; 
            RECT 56.025 0.61 56.235 1.55 ; 
            RECT 56.025 0.695 56.235 0.985 ; 
            RECT 57.685 0.61 57.895 1.55 ; 
            RECT 57.685 0.695 57.895 0.985 ; 
            RECT 59.345 0.61 59.555 1.55 ; 
            RECT 59.345 0.695 59.555 0.985 ; 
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
            RECT 65.165 0.61 65.375 2.245 ; 
            RECT 65.165 1.955 65.375 2.245 ; 
            RECT 67.635 1.955 67.845 6.12 ; 
            RECT 67.635 1.955 67.845 2.245 ; 
            RECT 70.455 1.955 70.665 6.025 ; 
            RECT 70.455 1.955 70.665 2.245 ; 
        LAYER Via1 ;
            RECT 2.785 2.005 2.975 2.195 ; 
            RECT 4.03 2.005 4.22 2.195 ; 
            RECT 6.5 2.005 6.69 2.195 ; 
            RECT 45.86 2.005 46.05 2.195 ; 
            RECT 46.69 2.005 46.88 2.195 ; 
            RECT 48.03 2.005 48.22 2.195 ; 
            RECT 48.86 2.005 49.05 2.195 ; 
            RECT 56.45 2.005 56.64 2.195 ; 
            RECT 57.28 2.005 57.47 2.195 ; 
            RECT 61.11 2.005 61.3 2.195 ; 
            RECT 61.94 2.005 62.13 2.195 ; 
            RECT 11.19 2.425 11.38 2.615 ; 
            RECT 21.78 2.425 21.97 2.615 ; 
            RECT 41.65 2.425 41.84 2.615 ; 
            RECT 53.9 2.425 54.09 2.615 ; 
            RECT 63.93 2.425 64.12 2.615 ; 
            RECT 66.4 2.425 66.59 2.615 ; 
            RECT 69.025 2.425 69.215 2.615 ; 
            RECT 13.74 2.845 13.93 3.035 ; 
            RECT 25.99 2.845 26.18 3.035 ; 
            RECT 44.2 2.845 44.39 3.035 ; 
            RECT 58.94 2.845 59.13 3.035 ; 
            RECT 63.515 2.845 63.705 3.035 ; 
            RECT 65.985 2.845 66.175 3.035 ; 
            RECT 31.905 3.265 32.095 3.455 ; 
            RECT 33.565 3.265 33.755 3.455 ; 
            RECT 36.545 3.265 36.735 3.455 ; 
            RECT 38.205 3.265 38.395 3.455 ; 
            RECT 48.445 3.265 48.635 3.455 ; 
            RECT 61.525 3.265 61.715 3.455 ; 
            RECT 9.115 1.585 9.305 1.775 ; 
            RECT 10.36 1.585 10.55 1.775 ; 
            RECT 13.325 1.585 13.515 1.775 ; 
            RECT 14.985 1.585 15.175 1.775 ; 
            RECT 27.33 1.585 27.52 1.775 ; 
            RECT 32.32 1.585 32.51 1.775 ; 
            RECT 33.15 1.585 33.34 1.775 ; 
            RECT 36.96 1.585 37.15 1.775 ; 
            RECT 37.79 1.585 37.98 1.775 ; 
            RECT 29.735 3.685 29.925 3.875 ; 
            RECT 31.395 3.685 31.585 3.875 ; 
            RECT 34.375 3.685 34.565 3.875 ; 
            RECT 36.035 3.685 36.225 3.875 ; 
            RECT 46.275 3.685 46.465 3.875 ; 
            RECT 56.865 3.685 57.055 3.875 ; 
            RECT 41.235 1.585 41.425 1.775 ; 
            RECT 45.03 1.585 45.22 1.775 ; 
            RECT 47.615 1.585 47.805 1.775 ; 
            RECT 49.275 1.585 49.465 1.775 ; 
            RECT 52.24 1.585 52.43 1.775 ; 
            RECT 64.76 1.585 64.95 1.775 ; 
            RECT 67.23 1.585 67.42 1.775 ; 
            RECT 10.775 1.165 10.965 1.355 ; 
            RECT 14.57 1.165 14.76 1.355 ; 
            RECT 17.155 1.165 17.345 1.355 ; 
            RECT 20.12 1.165 20.31 1.355 ; 
            RECT 30.15 1.165 30.34 1.355 ; 
            RECT 30.98 1.165 31.17 1.355 ; 
            RECT 34.79 1.165 34.98 1.355 ; 
            RECT 35.62 1.165 35.81 1.355 ; 
            RECT 3.615 3.265 3.805 3.455 ; 
            RECT 6.085 3.265 6.275 3.455 ; 
            RECT 15.4 3.265 15.59 3.455 ; 
            RECT 16.74 3.265 16.93 3.455 ; 
            RECT 24.33 3.265 24.52 3.455 ; 
            RECT 28.16 3.265 28.35 3.455 ; 
            RECT 5.275 3.685 5.465 3.875 ; 
            RECT 7.745 3.685 7.935 3.875 ; 
            RECT 16.325 3.685 16.515 3.875 ; 
            RECT 28.575 3.685 28.765 3.875 ; 
            RECT 1.345 4.105 1.535 4.295 ; 
            RECT 4.86 4.105 5.05 4.295 ; 
            RECT 7.33 4.105 7.52 4.295 ; 
            RECT 15.815 4.105 16.005 4.295 ; 
            RECT 23.915 4.105 24.105 4.295 ; 
            RECT 39.99 1.165 40.18 1.355 ; 
            RECT 53.485 1.165 53.675 1.355 ; 
            RECT 58.11 1.165 58.3 1.355 ; 
            RECT 60.695 1.165 60.885 1.355 ; 
            RECT 62.355 1.165 62.545 1.355 ; 
            RECT 39.575 4.105 39.765 4.295 ; 
            RECT 40.82 4.105 41.01 4.295 ; 
            RECT 43.785 4.105 43.975 4.295 ; 
            RECT 45.445 4.105 45.635 4.295 ; 
            RECT 47.105 4.105 47.295 4.295 ; 
            RECT 60.28 4.105 60.47 4.295 ; 
            RECT 9.53 0.745 9.72 0.935 ; 
            RECT 21.365 0.745 21.555 0.935 ; 
            RECT 25.16 0.745 25.35 0.935 ; 
            RECT 27.745 0.745 27.935 0.935 ; 
            RECT 49.69 0.745 49.88 0.935 ; 
            RECT 51.825 0.745 52.015 0.935 ; 
            RECT 53.07 0.745 53.26 0.935 ; 
            RECT 56.035 0.745 56.225 0.935 ; 
            RECT 57.695 0.745 57.885 0.935 ; 
            RECT 59.355 0.745 59.545 0.935 ; 
            RECT 17.57 4.525 17.76 4.715 ; 
            RECT 19.705 4.525 19.895 4.715 ; 
            RECT 20.95 4.525 21.14 4.715 ; 
            RECT 24.745 4.525 24.935 4.715 ; 
            RECT 26.405 4.525 26.595 4.715 ; 
            RECT 65.175 2.005 65.365 2.195 ; 
            RECT 67.645 2.005 67.835 2.195 ; 
            RECT 70.465 2.005 70.655 2.195 ; 
        LAYER Metal2 ;
            RECT 2.735 2 3.025 2.2 ; 
            RECT 3.98 2 4.27 2.2 ; 
            RECT 6.45 2 6.74 2.2 ; 
            RECT 45.81 2 46.1 2.2 ; 
            RECT 46.64 2 46.93 2.2 ; 
            RECT 47.98 2 48.27 2.2 ; 
            RECT 48.81 2 49.1 2.2 ; 
            RECT 56.4 2 56.69 2.2 ; 
            RECT 57.23 2 57.52 2.2 ; 
            RECT 61.06 2 61.35 2.2 ; 
            RECT 61.89 2 62.18 2.2 ; 
            RECT 2.735 2 62.18 2.2 ; 
            RECT 11.14 2.42 11.43 2.62 ; 
            RECT 21.73 2.42 22.02 2.62 ; 
            RECT 41.6 2.42 41.89 2.62 ; 
            RECT 53.85 2.42 54.14 2.62 ; 
            RECT 63.88 2.42 64.17 2.62 ; 
            RECT 66.35 2.42 66.64 2.62 ; 
            RECT 68.975 2.42 69.265 2.62 ; 
            RECT 11.14 2.42 69.265 2.62 ; 
            RECT 13.69 2.84 13.98 3.04 ; 
            RECT 25.94 2.84 26.23 3.04 ; 
            RECT 44.15 2.84 44.44 3.04 ; 
            RECT 58.89 2.84 59.18 3.04 ; 
            RECT 63.465 2.84 63.755 3.04 ; 
            RECT 65.935 2.84 66.225 3.04 ; 
            RECT 13.69 2.84 66.225 3.04 ; 
            RECT 31.855 3.26 32.145 3.46 ; 
            RECT 33.515 3.26 33.805 3.46 ; 
            RECT 36.495 3.26 36.785 3.46 ; 
            RECT 38.155 3.26 38.445 3.46 ; 
            RECT 48.395 3.26 48.685 3.46 ; 
            RECT 61.475 3.26 61.765 3.46 ; 
            RECT 31.855 3.26 61.765 3.46 ; 
            RECT 9.065 1.58 9.355 1.78 ; 
            RECT 10.31 1.58 10.6 1.78 ; 
            RECT 13.275 1.58 13.565 1.78 ; 
            RECT 14.935 1.58 15.225 1.78 ; 
            RECT 27.28 1.58 27.57 1.78 ; 
            RECT 32.27 1.58 32.56 1.78 ; 
            RECT 33.1 1.58 33.39 1.78 ; 
            RECT 36.91 1.58 37.2 1.78 ; 
            RECT 37.74 1.58 38.03 1.78 ; 
            RECT 9.065 1.58 38.03 1.78 ; 
            RECT 29.685 3.68 29.975 3.88 ; 
            RECT 31.345 3.68 31.635 3.88 ; 
            RECT 34.325 3.68 34.615 3.88 ; 
            RECT 35.985 3.68 36.275 3.88 ; 
            RECT 46.225 3.68 46.515 3.88 ; 
            RECT 56.815 3.68 57.105 3.88 ; 
            RECT 29.685 3.68 57.105 3.88 ; 
            RECT 41.185 1.58 41.475 1.78 ; 
            RECT 44.98 1.58 45.27 1.78 ; 
            RECT 47.565 1.58 47.855 1.78 ; 
            RECT 49.225 1.58 49.515 1.78 ; 
            RECT 52.19 1.58 52.48 1.78 ; 
            RECT 64.71 1.58 65 1.78 ; 
            RECT 67.18 1.58 67.47 1.78 ; 
            RECT 41.185 1.58 67.47 1.78 ; 
            RECT 10.725 1.16 11.015 1.36 ; 
            RECT 14.52 1.16 14.81 1.36 ; 
            RECT 17.105 1.16 17.395 1.36 ; 
            RECT 20.07 1.16 20.36 1.36 ; 
            RECT 30.1 1.16 30.39 1.36 ; 
            RECT 30.93 1.16 31.22 1.36 ; 
            RECT 34.74 1.16 35.03 1.36 ; 
            RECT 35.57 1.16 35.86 1.36 ; 
            RECT 10.725 1.16 35.86 1.36 ; 
            RECT 3.565 3.26 3.855 3.46 ; 
            RECT 6.035 3.26 6.325 3.46 ; 
            RECT 15.35 3.26 15.64 3.46 ; 
            RECT 16.69 3.26 16.98 3.46 ; 
            RECT 24.28 3.26 24.57 3.46 ; 
            RECT 28.11 3.26 28.4 3.46 ; 
            RECT 3.565 3.26 28.4 3.46 ; 
            RECT 5.225 3.68 5.515 3.88 ; 
            RECT 7.695 3.68 7.985 3.88 ; 
            RECT 16.275 3.68 16.565 3.88 ; 
            RECT 28.525 3.68 28.815 3.88 ; 
            RECT 5.225 3.68 28.815 3.88 ; 
            RECT 1.295 4.1 1.585 4.3 ; 
            RECT 4.81 4.1 5.1 4.3 ; 
            RECT 7.28 4.1 7.57 4.3 ; 
            RECT 15.765 4.1 16.055 4.3 ; 
            RECT 23.865 4.1 24.155 4.3 ; 
            RECT 1.295 4.1 24.155 4.3 ; 
            RECT 39.94 1.16 40.23 1.36 ; 
            RECT 53.435 1.16 53.725 1.36 ; 
            RECT 58.06 1.16 58.35 1.36 ; 
            RECT 60.645 1.16 60.935 1.36 ; 
            RECT 62.305 1.16 62.595 1.36 ; 
            RECT 39.94 1.16 62.595 1.36 ; 
            RECT 39.525 4.1 39.815 4.3 ; 
            RECT 40.77 4.1 41.06 4.3 ; 
            RECT 43.735 4.1 44.025 4.3 ; 
            RECT 45.395 4.1 45.685 4.3 ; 
            RECT 47.055 4.1 47.345 4.3 ; 
            RECT 60.23 4.1 60.52 4.3 ; 
            RECT 39.525 4.1 60.52 4.3 ; 
            RECT 9.48 0.74 9.77 0.94 ; 
            RECT 21.315 0.74 21.605 0.94 ; 
            RECT 25.11 0.74 25.4 0.94 ; 
            RECT 27.695 0.74 27.985 0.94 ; 
            RECT 9.48 0.74 27.985 0.94 ; 
            RECT 49.64 0.74 49.93 0.94 ; 
            RECT 51.775 0.74 52.065 0.94 ; 
            RECT 53.02 0.74 53.31 0.94 ; 
            RECT 55.985 0.74 56.275 0.94 ; 
            RECT 57.645 0.74 57.935 0.94 ; 
            RECT 59.305 0.74 59.595 0.94 ; 
            RECT 49.64 0.74 59.595 0.94 ; 
            RECT 17.52 4.52 17.81 4.72 ; 
            RECT 19.655 4.52 19.945 4.72 ; 
            RECT 20.9 4.52 21.19 4.72 ; 
            RECT 24.695 4.52 24.985 4.72 ; 
            RECT 26.355 4.52 26.645 4.72 ; 
            RECT 17.52 4.52 26.645 4.72 ; 
            RECT 65.125 2 65.415 2.2 ; 
            RECT 67.595 2 67.885 2.2 ; 
            RECT 70.415 2 70.705 2.2 ; 
            RECT 65.125 2 70.705 2.2 ; 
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

