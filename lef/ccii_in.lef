# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ccii_in ; 
    CLASS BLOCK  ;
    FOREIGN ccii_in  ;
    ORIGIN 0 0 ;
    SIZE 115.32 BY 187.615 ;
    PIN yp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 41.86 0 42.26 187.615 ; 
        END 
    END yp 
    PIN yn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 73.06 0 73.46 187.615 ; 
        END 
    END yn 
    PIN xp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 42.66 0 43.06 187.615 ; 
        END 
    END xp 
    PIN xn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 72.26 0 72.66 187.615 ; 
        END 
    END xn 
    PIN xsp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 43.46 0 43.86 187.615 ; 
        END 
    END xsp 
    PIN xsn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 71.46 0 71.86 187.615 ; 
        END 
    END xsn 
    PIN zp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 44.26 0 44.66 187.615 ; 
        END 
    END zp 
    PIN zn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 70.66 0 71.06 187.615 ; 
        END 
    END zn 
    PIN vbn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 45.06 0 45.46 187.615 ; 
                RECT 69.86 0 70.26 187.615 ; 
        END 
    END vbn 
    PIN vbnc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 45.86 0 46.26 187.615 ; 
                RECT 69.06 0 69.46 187.615 ; 
        END 
    END vbnc 
    PIN vbp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 46.66 0 47.06 187.615 ; 
                RECT 68.26 0 68.66 187.615 ; 
        END 
    END vbp 
    PIN vbpc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 47.46 0 47.86 187.615 ; 
                RECT 67.46 0 67.86 187.615 ; 
        END 
    END vbpc 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 48.26 0 48.66 187.615 ; 
                RECT 66.66 0 67.06 187.615 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 49.06 0 49.46 187.615 ; 
                RECT 65.86 0 66.26 187.615 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 115.32 187.615 ; 
        LAYER met1 ;
            RECT 0 0 115.32 187.615 ; 
        LAYER met2 ;
            RECT 4.76 30.35 51.045 31.15 ; 
            RECT 50.675 30.565 51.045 30.935 ; 
            RECT 0.17 31.35 49.445 32.15 ; 
            RECT 49.075 31.565 49.445 31.935 ; 
            RECT 5.405 37.875 45.445 38.135 ; 
            RECT 45.075 37.82 45.445 38.19 ; 
            RECT 0.17 37.415 49.445 37.675 ; 
            RECT 49.075 37.36 49.445 37.73 ; 
            RECT 4.76 39.975 51.845 40.775 ; 
            RECT 51.475 40.19 51.845 40.56 ; 
            RECT 0.17 40.975 49.445 41.775 ; 
            RECT 49.075 41.19 49.445 41.56 ; 
            RECT 5.405 47.5 45.445 47.76 ; 
            RECT 45.075 47.445 45.445 47.815 ; 
            RECT 0.17 47.04 49.445 47.3 ; 
            RECT 49.075 46.985 49.445 47.355 ; 
            RECT 4.65 50.6 51.845 51.4 ; 
            RECT 51.475 50.815 51.845 51.185 ; 
            RECT 2.97 52.6 51.045 53.4 ; 
            RECT 50.675 52.815 51.045 53.185 ; 
            RECT 5.44 49.6 52.645 50.4 ; 
            RECT 52.275 49.815 52.645 50.185 ; 
            RECT 3.76 51.6 53.445 52.4 ; 
            RECT 53.075 51.815 53.445 52.185 ; 
            RECT 0.17 53.6 49.445 54.4 ; 
            RECT 49.075 53.815 49.445 54.185 ; 
            RECT 3.365 60.01 46.245 60.27 ; 
            RECT 45.875 59.955 46.245 60.325 ; 
            RECT 0.17 59.55 49.445 59.81 ; 
            RECT 49.075 59.495 49.445 59.865 ; 
            RECT 0.17 63.11 49.445 63.91 ; 
            RECT 49.075 63.325 49.445 63.695 ; 
            RECT 4.76 62.11 43.045 62.91 ; 
            RECT 42.675 62.325 43.045 62.695 ; 
            RECT 5.405 70.425 53.445 70.685 ; 
            RECT 53.075 70.37 53.445 70.74 ; 
            RECT 0.17 69.965 49.445 70.225 ; 
            RECT 49.075 69.91 49.445 70.28 ; 
            RECT 0.17 73.525 49.445 74.325 ; 
            RECT 49.075 73.74 49.445 74.11 ; 
            RECT 4.76 72.525 44.645 73.325 ; 
            RECT 44.275 72.74 44.645 73.11 ; 
            RECT 5.405 80.84 53.445 81.1 ; 
            RECT 53.075 80.785 53.445 81.155 ; 
            RECT 0.17 80.38 49.445 80.64 ; 
            RECT 49.075 80.325 49.445 80.695 ; 
            RECT 12.66 85.155 51.845 85.955 ; 
            RECT 51.475 85.37 51.845 85.74 ; 
            RECT 3.87 86.155 51.045 86.955 ; 
            RECT 50.675 86.37 51.045 86.74 ; 
            RECT 0.225 87.155 54.245 87.955 ; 
            RECT 53.875 87.37 54.245 87.74 ; 
            RECT 0.225 94.645 54.245 94.905 ; 
            RECT 53.875 94.59 54.245 94.96 ; 
            RECT 15.82 95.565 43.845 95.825 ; 
            RECT 43.475 95.51 43.845 95.88 ; 
            RECT 7.03 95.105 42.245 95.365 ; 
            RECT 41.875 95.05 42.245 95.42 ; 
            RECT 3.87 98.665 51.845 99.465 ; 
            RECT 51.475 98.88 51.845 99.25 ; 
            RECT 12.66 97.665 51.045 98.465 ; 
            RECT 50.675 97.88 51.045 98.25 ; 
            RECT 0.225 99.665 54.245 100.465 ; 
            RECT 53.875 99.88 54.245 100.25 ; 
            RECT 0.225 107.155 54.245 107.415 ; 
            RECT 53.875 107.1 54.245 107.47 ; 
            RECT 7.03 107.615 43.845 107.875 ; 
            RECT 43.475 107.56 43.845 107.93 ; 
            RECT 15.82 108.075 42.245 108.335 ; 
            RECT 41.875 108.02 42.245 108.39 ; 
            RECT 3.87 112.445 54.245 113.245 ; 
            RECT 53.875 112.66 54.245 113.03 ; 
            RECT 0.225 113.445 48.645 114.245 ; 
            RECT 48.275 113.66 48.645 114.03 ; 
            RECT 12.955 121.25 47.045 121.51 ; 
            RECT 46.675 121.195 47.045 121.565 ; 
            RECT 0.225 120.79 48.645 121.05 ; 
            RECT 48.275 120.735 48.645 121.105 ; 
            RECT 5.55 127.35 11.71 128.15 ; 
            RECT 3.87 128.35 8.45 129.15 ; 
            RECT 10.49 125.35 52.645 126.15 ; 
            RECT 52.275 125.565 52.645 125.935 ; 
            RECT 7.23 126.35 53.445 127.15 ; 
            RECT 53.075 126.565 53.445 126.935 ; 
            RECT 12.96 124.35 55.045 125.15 ; 
            RECT 54.675 124.565 55.045 124.935 ; 
            RECT 0.225 129.35 48.645 130.15 ; 
            RECT 48.275 129.565 48.645 129.935 ; 
            RECT 13.75 123.35 43.045 124.15 ; 
            RECT 42.675 123.565 43.045 123.935 ; 
            RECT 3.475 137.115 52.645 137.375 ; 
            RECT 52.275 137.06 52.645 137.43 ; 
            RECT 7.625 137.575 47.845 137.835 ; 
            RECT 47.475 137.52 47.845 137.89 ; 
            RECT 0.225 136.655 48.645 136.915 ; 
            RECT 48.275 136.6 48.645 136.97 ; 
            RECT 14.24 139.675 55.045 140.475 ; 
            RECT 54.675 139.89 55.045 140.26 ; 
            RECT 3.08 141.675 19.51 142.475 ; 
            RECT 0.225 142.675 48.645 143.475 ; 
            RECT 48.275 142.89 48.645 143.26 ; 
            RECT 3.87 140.675 44.645 141.475 ; 
            RECT 44.275 140.89 44.645 141.26 ; 
            RECT 14.635 150.705 55.845 150.965 ; 
            RECT 55.475 150.65 55.845 151.02 ; 
            RECT 7.82 150.245 47.845 150.505 ; 
            RECT 47.475 150.19 47.845 150.56 ; 
            RECT 0.225 149.785 48.645 150.045 ; 
            RECT 48.275 149.73 48.645 150.1 ; 
            RECT 0.475 154.735 55.845 154.995 ; 
            RECT 55.475 154.68 55.845 155.05 ; 
            RECT 7.945 154.275 50.245 154.535 ; 
            RECT 49.875 154.22 50.245 154.59 ; 
            RECT 9.795 153.815 56.645 154.075 ; 
            RECT 56.275 153.76 56.645 154.13 ; 
            RECT 9.795 187.3 43.045 187.56 ; 
            RECT 42.675 187.245 43.045 187.615 ; 
            RECT 64.275 30.35 110.56 31.15 ; 
            RECT 64.275 30.565 64.645 30.935 ; 
            RECT 65.875 31.35 115.15 32.15 ; 
            RECT 65.875 31.565 66.245 31.935 ; 
            RECT 69.875 37.875 109.915 38.135 ; 
            RECT 69.875 37.82 70.245 38.19 ; 
            RECT 65.875 37.415 115.15 37.675 ; 
            RECT 65.875 37.36 66.245 37.73 ; 
            RECT 63.475 39.975 110.56 40.775 ; 
            RECT 63.475 40.19 63.845 40.56 ; 
            RECT 65.875 40.975 115.15 41.775 ; 
            RECT 65.875 41.19 66.245 41.56 ; 
            RECT 69.875 47.5 109.915 47.76 ; 
            RECT 69.875 47.445 70.245 47.815 ; 
            RECT 65.875 47.04 115.15 47.3 ; 
            RECT 65.875 46.985 66.245 47.355 ; 
            RECT 63.475 50.6 110.67 51.4 ; 
            RECT 63.475 50.815 63.845 51.185 ; 
            RECT 64.275 52.6 112.35 53.4 ; 
            RECT 64.275 52.815 64.645 53.185 ; 
            RECT 62.675 49.6 109.88 50.4 ; 
            RECT 62.675 49.815 63.045 50.185 ; 
            RECT 61.875 51.6 111.56 52.4 ; 
            RECT 61.875 51.815 62.245 52.185 ; 
            RECT 65.875 53.6 115.15 54.4 ; 
            RECT 65.875 53.815 66.245 54.185 ; 
            RECT 69.075 60.01 111.955 60.27 ; 
            RECT 69.075 59.955 69.445 60.325 ; 
            RECT 65.875 59.55 115.15 59.81 ; 
            RECT 65.875 59.495 66.245 59.865 ; 
            RECT 65.875 63.11 115.15 63.91 ; 
            RECT 65.875 63.325 66.245 63.695 ; 
            RECT 72.275 62.11 110.56 62.91 ; 
            RECT 72.275 62.325 72.645 62.695 ; 
            RECT 61.875 70.425 109.915 70.685 ; 
            RECT 61.875 70.37 62.245 70.74 ; 
            RECT 65.875 69.965 115.15 70.225 ; 
            RECT 65.875 69.91 66.245 70.28 ; 
            RECT 65.875 73.525 115.15 74.325 ; 
            RECT 65.875 73.74 66.245 74.11 ; 
            RECT 70.675 72.525 110.56 73.325 ; 
            RECT 70.675 72.74 71.045 73.11 ; 
            RECT 61.875 80.84 109.915 81.1 ; 
            RECT 61.875 80.785 62.245 81.155 ; 
            RECT 65.875 80.38 115.15 80.64 ; 
            RECT 65.875 80.325 66.245 80.695 ; 
            RECT 63.475 85.155 102.66 85.955 ; 
            RECT 63.475 85.37 63.845 85.74 ; 
            RECT 64.275 86.155 111.45 86.955 ; 
            RECT 64.275 86.37 64.645 86.74 ; 
            RECT 61.075 87.155 115.095 87.955 ; 
            RECT 61.075 87.37 61.445 87.74 ; 
            RECT 61.075 94.645 115.095 94.905 ; 
            RECT 61.075 94.59 61.445 94.96 ; 
            RECT 71.475 95.565 99.5 95.825 ; 
            RECT 71.475 95.51 71.845 95.88 ; 
            RECT 73.075 95.105 108.29 95.365 ; 
            RECT 73.075 95.05 73.445 95.42 ; 
            RECT 63.475 98.665 111.45 99.465 ; 
            RECT 63.475 98.88 63.845 99.25 ; 
            RECT 64.275 97.665 102.66 98.465 ; 
            RECT 64.275 97.88 64.645 98.25 ; 
            RECT 61.075 99.665 115.095 100.465 ; 
            RECT 61.075 99.88 61.445 100.25 ; 
            RECT 61.075 107.155 115.095 107.415 ; 
            RECT 61.075 107.1 61.445 107.47 ; 
            RECT 71.475 107.615 108.29 107.875 ; 
            RECT 71.475 107.56 71.845 107.93 ; 
            RECT 73.075 108.075 99.5 108.335 ; 
            RECT 73.075 108.02 73.445 108.39 ; 
            RECT 61.075 112.445 111.45 113.245 ; 
            RECT 61.075 112.66 61.445 113.03 ; 
            RECT 66.675 113.445 115.095 114.245 ; 
            RECT 66.675 113.66 67.045 114.03 ; 
            RECT 68.275 121.25 102.365 121.51 ; 
            RECT 68.275 121.195 68.645 121.565 ; 
            RECT 66.675 120.79 115.095 121.05 ; 
            RECT 66.675 120.735 67.045 121.105 ; 
            RECT 103.61 127.35 109.77 128.15 ; 
            RECT 106.87 128.35 111.45 129.15 ; 
            RECT 62.675 125.35 104.83 126.15 ; 
            RECT 62.675 125.565 63.045 125.935 ; 
            RECT 61.875 126.35 108.09 127.15 ; 
            RECT 61.875 126.565 62.245 126.935 ; 
            RECT 60.275 124.35 102.36 125.15 ; 
            RECT 60.275 124.565 60.645 124.935 ; 
            RECT 66.675 129.35 115.095 130.15 ; 
            RECT 66.675 129.565 67.045 129.935 ; 
            RECT 72.275 123.35 101.57 124.15 ; 
            RECT 72.275 123.565 72.645 123.935 ; 
            RECT 62.675 137.115 111.845 137.375 ; 
            RECT 62.675 137.06 63.045 137.43 ; 
            RECT 67.475 137.575 107.695 137.835 ; 
            RECT 67.475 137.52 67.845 137.89 ; 
            RECT 66.675 136.655 115.095 136.915 ; 
            RECT 66.675 136.6 67.045 136.97 ; 
            RECT 60.275 139.675 101.08 140.475 ; 
            RECT 60.275 139.89 60.645 140.26 ; 
            RECT 95.81 141.675 112.24 142.475 ; 
            RECT 66.675 142.675 115.095 143.475 ; 
            RECT 66.675 142.89 67.045 143.26 ; 
            RECT 70.675 140.675 111.45 141.475 ; 
            RECT 70.675 140.89 71.045 141.26 ; 
            RECT 59.475 150.705 100.685 150.965 ; 
            RECT 59.475 150.65 59.845 151.02 ; 
            RECT 67.475 150.245 107.5 150.505 ; 
            RECT 67.475 150.19 67.845 150.56 ; 
            RECT 66.675 149.785 115.095 150.045 ; 
            RECT 66.675 149.73 67.045 150.1 ; 
            RECT 59.475 154.735 114.845 154.995 ; 
            RECT 59.475 154.68 59.845 155.05 ; 
            RECT 65.075 154.275 107.375 154.535 ; 
            RECT 65.075 154.22 65.445 154.59 ; 
            RECT 58.675 153.815 105.525 154.075 ; 
            RECT 58.675 153.76 59.045 154.13 ; 
            RECT 72.275 187.3 105.525 187.56 ; 
            RECT 72.275 187.245 72.645 187.615 ; 
            RECT 49.875 3.83 65.445 4.63 ; 
            RECT 49.875 4.045 50.245 4.415 ; 
            RECT 65.075 4.045 65.445 4.415 ; 
            RECT 56.21 4.83 59.11 5.63 ; 
            RECT 48.275 5.83 67.045 6.63 ; 
            RECT 48.275 6.045 48.645 6.415 ; 
            RECT 66.675 6.045 67.045 6.415 ; 
            RECT 49.875 13.4 65.445 13.66 ; 
            RECT 49.875 13.345 50.245 13.715 ; 
            RECT 65.075 13.345 65.445 13.715 ; 
            RECT 47.475 13.86 67.845 14.12 ; 
            RECT 47.475 13.805 47.845 14.175 ; 
            RECT 67.475 13.805 67.845 14.175 ; 
            RECT 48.275 12.94 67.045 13.2 ; 
            RECT 48.275 12.885 48.645 13.255 ; 
            RECT 66.675 12.885 67.045 13.255 ; 
            RECT 49.875 18.175 65.445 18.975 ; 
            RECT 49.875 18.39 50.245 18.76 ; 
            RECT 65.075 18.39 65.445 18.76 ; 
            RECT 49.075 19.175 66.245 19.975 ; 
            RECT 49.075 19.39 49.445 19.76 ; 
            RECT 65.875 19.39 66.245 19.76 ; 
            RECT 45.075 26.09 70.245 26.35 ; 
            RECT 45.075 26.035 45.445 26.405 ; 
            RECT 69.875 26.035 70.245 26.405 ; 
            RECT 49.075 25.63 66.245 25.89 ; 
            RECT 49.075 25.575 49.445 25.945 ; 
            RECT 65.875 25.575 66.245 25.945 ; 
            RECT 45.875 0.67 69.445 1.04 ; 
            RECT 46.675 0 68.645 0.37 ; 
        LAYER met3 ;
            RECT 49.86 4.045 50.26 154.59 ; 
            RECT 50.66 30.565 51.06 98.25 ; 
            RECT 51.46 40.19 51.86 99.25 ; 
            RECT 52.26 49.815 52.66 137.43 ; 
            RECT 53.06 51.815 53.46 187.525 ; 
            RECT 53.86 87.37 54.26 113.03 ; 
            RECT 54.66 124.565 55.06 140.26 ; 
            RECT 55.46 139.1 55.86 155.05 ; 
            RECT 56.26 153.76 56.66 164.86 ; 
            RECT 65.06 4.045 65.46 154.59 ; 
            RECT 64.26 30.565 64.66 98.25 ; 
            RECT 63.46 40.19 63.86 99.25 ; 
            RECT 62.66 49.815 63.06 137.43 ; 
            RECT 61.86 51.815 62.26 187.525 ; 
            RECT 61.06 87.37 61.46 113.03 ; 
            RECT 60.26 124.565 60.66 140.26 ; 
            RECT 59.46 139.1 59.86 155.05 ; 
            RECT 58.66 153.76 59.06 164.86 ; 
            RECT 16.595 164.425 39.86 186.69 ; 
            RECT 16.37 139.035 39.86 161.525 ; 
            RECT 75.46 164.425 98.725 186.69 ; 
            RECT 75.46 139.035 98.95 161.525 ; 
        LAYER met4 ;
            RECT 39.86 187.09 53.51 187.59 ; 
            RECT 39.86 164.425 56.71 164.925 ; 
            RECT 39.86 161.925 53.51 162.425 ; 
            RECT 39.86 139.035 55.91 139.535 ; 
            RECT 61.81 187.09 75.46 187.59 ; 
            RECT 58.61 164.425 75.46 164.925 ; 
            RECT 61.81 161.925 75.46 162.425 ; 
            RECT 59.41 139.035 75.46 139.535 ; 
            RECT 16.735 164.565 38.72 186.55 ; 
            RECT 39.36 164.425 39.86 186.69 ; 
            RECT 38.22 186.55 38.72 187.59 ; 
            RECT 38.22 187.09 39.86 187.59 ; 
            RECT 16.51 139.175 38.72 161.385 ; 
            RECT 39.36 139.035 39.86 161.525 ; 
            RECT 38.22 161.385 38.72 162.425 ; 
            RECT 38.22 161.925 39.86 162.425 ; 
            RECT 76.6 164.565 98.585 186.55 ; 
            RECT 75.46 164.425 75.96 186.69 ; 
            RECT 76.6 186.55 77.1 187.59 ; 
            RECT 75.46 187.09 77.1 187.59 ; 
            RECT 76.6 139.175 98.81 161.385 ; 
            RECT 75.46 139.035 75.96 161.525 ; 
            RECT 76.6 161.385 77.1 162.425 ; 
            RECT 75.46 161.925 77.1 162.425 ; 
    END 
END ccii_in 
END LIBRARY 

