# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO cmfb ; 
    CLASS BLOCK  ;
    FOREIGN cmfb  ;
    ORIGIN 0 0 ;
    SIZE 179.535 BY 68.75 ;
    PIN zp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 137.18 0 137.58 68.75 ; 
        END 
    END zp 
    PIN zn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 137.98 0 138.38 68.75 ; 
        END 
    END zn 
    PIN vcm 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 138.78 0 139.18 68.75 ; 
        END 
    END vcm 
    PIN vbp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 139.58 0 139.98 68.75 ; 
        END 
    END vbp 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 140.38 0 140.78 68.75 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 141.18 0 141.58 68.75 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 179.535 68.75 ; 
        LAYER met1 ;
            RECT 0 0 179.535 68.75 ; 
        LAYER met2 ;
            RECT 45.41 2.235 142.365 3.035 ; 
            RECT 141.995 2.45 142.365 2.82 ; 
            RECT 36.23 3.235 143.165 4.035 ; 
            RECT 142.795 3.45 143.165 3.82 ; 
            RECT 0.17 5.235 141.565 6.035 ; 
            RECT 141.195 5.45 141.565 5.82 ; 
            RECT 54.59 1.235 138.365 2.035 ; 
            RECT 137.995 1.45 138.365 1.82 ; 
            RECT 18.76 4.235 137.565 5.035 ; 
            RECT 137.195 4.45 137.565 4.82 ; 
            RECT 18.76 10.845 142.365 11.105 ; 
            RECT 141.995 10.79 142.365 11.16 ; 
            RECT 32.085 11.305 143.165 11.565 ; 
            RECT 142.795 11.25 143.165 11.62 ; 
            RECT 0.17 10.385 141.565 10.645 ; 
            RECT 141.195 10.33 141.565 10.7 ; 
            RECT 5.55 15.62 142.365 16.42 ; 
            RECT 141.995 15.835 142.365 16.205 ; 
            RECT 3.87 16.62 143.165 17.42 ; 
            RECT 142.795 16.835 143.165 17.205 ; 
            RECT 0.225 17.62 143.965 18.42 ; 
            RECT 143.595 17.835 143.965 18.205 ; 
            RECT 0.225 25.11 143.965 25.37 ; 
            RECT 143.595 25.055 143.965 25.425 ; 
            RECT 5.155 26.03 139.165 26.29 ; 
            RECT 138.795 25.975 139.165 26.345 ; 
            RECT 3.475 25.57 137.565 25.83 ; 
            RECT 137.195 25.515 137.565 25.885 ; 
            RECT 5.55 30.4 142.365 31.2 ; 
            RECT 141.995 30.615 142.365 30.985 ; 
            RECT 3.87 31.4 143.165 32.2 ; 
            RECT 142.795 31.615 143.165 31.985 ; 
            RECT 0.225 32.4 144.765 33.2 ; 
            RECT 144.395 32.615 144.765 32.985 ; 
            RECT 0.225 39.89 144.765 40.15 ; 
            RECT 144.395 39.835 144.765 40.205 ; 
            RECT 5.155 40.81 139.165 41.07 ; 
            RECT 138.795 40.755 139.165 41.125 ; 
            RECT 3.475 40.35 138.365 40.61 ; 
            RECT 137.995 40.295 138.365 40.665 ; 
            RECT 3.87 46.18 143.965 46.98 ; 
            RECT 143.595 46.395 143.965 46.765 ; 
            RECT 0.225 47.18 140.765 47.98 ; 
            RECT 140.395 47.395 140.765 47.765 ; 
            RECT 9.05 45.18 137.565 45.98 ; 
            RECT 137.195 45.395 137.565 45.765 ; 
            RECT 3.475 55.125 139.965 55.385 ; 
            RECT 139.595 55.07 139.965 55.44 ; 
            RECT 0.225 54.665 140.765 54.925 ; 
            RECT 140.395 54.61 140.765 54.98 ; 
            RECT 3.87 58.225 144.765 59.025 ; 
            RECT 144.395 58.44 144.765 58.81 ; 
            RECT 0.225 59.225 140.765 60.025 ; 
            RECT 140.395 59.44 140.765 59.81 ; 
            RECT 9.05 57.225 138.365 58.025 ; 
            RECT 137.995 57.44 138.365 57.81 ; 
            RECT 3.475 67.17 139.965 67.43 ; 
            RECT 139.595 67.115 139.965 67.485 ; 
            RECT 0.225 66.71 140.765 66.97 ; 
            RECT 140.395 66.655 140.765 67.025 ; 
        LAYER met3 ;
            RECT 141.98 2.45 142.38 67.245 ; 
            RECT 142.78 3.45 143.18 31.985 ; 
            RECT 143.58 17.835 143.98 46.765 ; 
            RECT 144.38 32.615 144.78 58.81 ; 
            RECT 146.78 0 179.535 31.755 ; 
            RECT 146.78 34.655 179.535 66.41 ; 
        LAYER met4 ;
            RECT 141.93 32.155 146.78 32.655 ; 
            RECT 137.13 0 146.78 0.5 ; 
            RECT 141.93 66.81 146.78 67.31 ; 
            RECT 137.93 34.655 146.78 35.155 ; 
            RECT 147.92 0.14 179.395 31.615 ; 
            RECT 146.78 0 147.28 31.755 ; 
            RECT 147.92 31.615 148.42 32.655 ; 
            RECT 146.78 32.155 148.42 32.655 ; 
            RECT 147.92 34.795 179.395 66.27 ; 
            RECT 146.78 34.655 147.28 66.41 ; 
            RECT 147.92 66.27 148.42 67.31 ; 
            RECT 146.78 66.81 148.42 67.31 ; 
    END 
END cmfb 
END LIBRARY 

