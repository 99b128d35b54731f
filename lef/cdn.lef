# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO cdn ; 
    CLASS BLOCK  ;
    FOREIGN cdn  ;
    ORIGIN 0 0 ;
    SIZE 49.82 BY 22.45 ;
    PIN in 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 2.235 49.82 3.035 ; 
        END 
    END in 
    PIN o1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 5.235 49.82 6.035 ; 
        END 
    END o1 
    PIN o2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 8.235 49.82 9.035 ; 
        END 
    END o2 
    PIN c2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 20.465 49.82 20.725 ; 
        END 
    END c2 
    PIN c1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 19.545 49.82 19.805 ; 
        END 
    END c1 
    PIN c0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 18.625 49.82 18.885 ; 
        END 
    END c0 
    PIN cb2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 20.925 49.82 21.185 ; 
        END 
    END cb2 
    PIN cb1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 20.005 49.82 20.265 ; 
        END 
    END cb1 
    PIN cb0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 19.085 49.82 19.345 ; 
        END 
    END cb0 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 0 18.165 49.82 18.425 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0 10.235 49.82 11.035 ; 
                RECT 0 17.705 49.82 17.965 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 49.82 22.45 ; 
        LAYER met1 ;
            RECT 0 0 49.82 22.45 ; 
        LAYER met2 ;
            RECT 10.83 6.235 17.62 7.035 ; 
            RECT 23.55 3.235 30.34 4.035 ; 
            RECT 36.27 1.235 43.06 2.035 ; 
            RECT 9.94 7.235 20.8 8.035 ; 
            RECT 22.66 4.235 33.52 5.035 ; 
            RECT 4.47 9.235 8.08 10.035 ; 
    END 
END cdn 
END LIBRARY 

