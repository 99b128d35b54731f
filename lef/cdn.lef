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
    SIZE 54.17 BY 26.97 ;
    PIN in 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 2.235 54.17 3.035 ; 
        END 
    END in 
    PIN o1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 5.235 54.17 6.035 ; 
        END 
    END o1 
    PIN o2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 8.235 54.17 9.035 ; 
        END 
    END o2 
    PIN c2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 24.985 54.17 25.245 ; 
        END 
    END c2 
    PIN c1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 24.065 54.17 24.325 ; 
        END 
    END c1 
    PIN c0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 23.145 54.17 23.405 ; 
        END 
    END c0 
    PIN cb2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 25.445 54.17 25.705 ; 
        END 
    END cb2 
    PIN cb1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 24.525 54.17 24.785 ; 
        END 
    END cb1 
    PIN cb0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 23.605 54.17 23.865 ; 
        END 
    END cb0 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 0 22.685 54.17 22.945 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0 10.235 54.17 11.035 ; 
                RECT 0 22.225 54.17 22.485 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 54.17 26.97 ; 
        LAYER met1 ;
            RECT 0 0 54.17 26.97 ; 
        LAYER met2 ;
            RECT 11.67 6.235 21.68 7.035 ; 
            RECT 25.55 3.235 35.56 4.035 ; 
            RECT 39.43 1.235 49.44 2.035 ; 
            RECT 9.49 7.235 25.15 8.035 ; 
            RECT 23.37 4.235 39.03 5.035 ; 
            RECT 4.73 9.235 11.27 10.035 ; 
    END 
END cdn 
END LIBRARY 

