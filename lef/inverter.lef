# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO inverter ; 
    CLASS BLOCK  ;
    FOREIGN inverter  ;
    ORIGIN 0 0 ;
    SIZE 10.13 BY 18.03 ;
    PIN a 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.33 0 7.73 18.03 ; 
        END 
    END a 
    PIN y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.13 0 8.53 18.03 ; 
        END 
    END y 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 8.93 0 9.33 18.03 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 9.73 0 10.13 18.03 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 10.13 18.03 ; 
        LAYER met1 ;
            RECT 0 0 10.13 18.03 ; 
        LAYER met2 ;
            RECT 0.17 2.235 10.115 3.035 ; 
            RECT 9.745 2.45 10.115 2.82 ; 
            RECT 3.06 1.235 8.515 2.035 ; 
            RECT 8.145 1.45 8.515 1.82 ; 
            RECT 2.84 6.185 7.715 6.445 ; 
            RECT 7.345 6.13 7.715 6.5 ; 
            RECT 0.17 5.725 10.115 5.985 ; 
            RECT 9.745 5.67 10.115 6.04 ; 
            RECT 0.225 11.5 9.315 12.3 ; 
            RECT 8.945 11.715 9.315 12.085 ; 
            RECT 3.17 10.5 8.515 11.3 ; 
            RECT 8.145 10.715 8.515 11.085 ; 
            RECT 2.95 16.45 7.715 16.71 ; 
            RECT 7.345 16.395 7.715 16.765 ; 
            RECT 0.225 15.99 9.315 16.25 ; 
            RECT 8.945 15.935 9.315 16.305 ; 
    END 
END inverter 
END LIBRARY 

