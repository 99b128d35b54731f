# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO bias ; 
    CLASS BLOCK  ;
    FOREIGN bias  ;
    ORIGIN 0 0 ;
    SIZE 26.62 BY 28.76 ;
    PIN ibias 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 22.22 0 22.62 28.76 ; 
        END 
    END ibias 
    PIN vbnc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 23.02 0 23.42 28.76 ; 
        END 
    END vbnc 
    PIN vbp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 23.82 0 24.22 28.76 ; 
        END 
    END vbp 
    PIN vbpc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 24.62 0 25.02 28.76 ; 
        END 
    END vbpc 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 25.42 0 25.82 28.76 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 26.22 0 26.62 28.76 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 26.62 28.76 ; 
        LAYER met1 ;
            RECT 0 0 26.62 28.76 ; 
        LAYER met2 ;
            RECT 6.94 3.235 22.605 4.035 ; 
            RECT 22.235 3.45 22.605 3.82 ; 
            RECT 12.3 1.235 23.405 2.035 ; 
            RECT 23.035 1.45 23.405 1.82 ; 
            RECT 4.76 4.235 24.205 5.035 ; 
            RECT 23.835 4.45 24.205 4.82 ; 
            RECT 9.12 2.235 25.005 3.035 ; 
            RECT 24.635 2.45 25.005 2.82 ; 
            RECT 0.17 5.235 26.605 6.035 ; 
            RECT 26.235 5.45 26.605 5.82 ; 
            RECT 4.115 11.66 22.605 11.92 ; 
            RECT 22.235 11.605 22.605 11.975 ; 
            RECT 11.155 12.12 23.405 12.38 ; 
            RECT 23.035 12.065 23.405 12.435 ; 
            RECT 0.17 11.2 26.605 11.46 ; 
            RECT 26.235 11.145 26.605 11.515 ; 
            RECT 10.29 17.435 23.405 18.235 ; 
            RECT 23.035 17.65 23.405 18.02 ; 
            RECT 3.87 18.435 24.205 19.235 ; 
            RECT 23.835 18.65 24.205 19.02 ; 
            RECT 17.21 16.435 25.005 17.235 ; 
            RECT 24.635 16.65 25.005 17.02 ; 
            RECT 0.225 19.435 25.805 20.235 ; 
            RECT 25.435 19.65 25.805 20.02 ; 
            RECT 5.845 26.72 24.205 26.98 ; 
            RECT 23.835 26.665 24.205 27.035 ; 
            RECT 16.565 27.18 25.005 27.44 ; 
            RECT 24.635 27.125 25.005 27.495 ; 
            RECT 0.225 26.26 25.805 26.52 ; 
            RECT 25.435 26.205 25.805 26.575 ; 
    END 
END bias 
END LIBRARY 

