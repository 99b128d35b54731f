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
    SIZE 116.92 BY 195.37 ;
    PIN yp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 41.86 0 42.26 195.37 ; 
        END 
    END yp 
    PIN yn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 74.66 0 75.06 195.37 ; 
        END 
    END yn 
    PIN xp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 42.66 0 43.06 195.37 ; 
        END 
    END xp 
    PIN xn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 73.86 0 74.26 195.37 ; 
        END 
    END xn 
    PIN xsp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 43.46 0 43.86 195.37 ; 
        END 
    END xsp 
    PIN xsn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 73.06 0 73.46 195.37 ; 
        END 
    END xsn 
    PIN zp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 44.26 0 44.66 195.37 ; 
        END 
    END zp 
    PIN zn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 72.26 0 72.66 195.37 ; 
        END 
    END zn 
    PIN vbn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 45.06 0 45.46 195.37 ; 
                RECT 71.46 0 71.86 195.37 ; 
        END 
    END vbn 
    PIN vbnc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 45.86 0 46.26 195.37 ; 
                RECT 70.66 0 71.06 195.37 ; 
        END 
    END vbnc 
    PIN vbp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 46.66 0 47.06 195.37 ; 
                RECT 69.86 0 70.26 195.37 ; 
        END 
    END vbp 
    PIN vbpc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 47.46 0 47.86 195.37 ; 
                RECT 69.06 0 69.46 195.37 ; 
        END 
    END vbpc 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 48.26 0 48.66 195.37 ; 
                RECT 68.26 0 68.66 195.37 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 49.06 0 49.46 195.37 ; 
                RECT 67.46 0 67.86 195.37 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 116.92 195.37 ; 
        LAYER met1 ;
            RECT 0 0 116.92 195.37 ; 
        LAYER met2 ;
            RECT 4.76 29.21 51.045 30.01 ; 
            RECT 50.675 29.425 51.045 29.795 ; 
            RECT 0.17 30.21 49.445 31.01 ; 
            RECT 49.075 30.425 49.445 30.795 ; 
            RECT 5.405 36.735 45.445 36.995 ; 
            RECT 45.075 36.68 45.445 37.05 ; 
            RECT 0.17 36.275 49.445 36.535 ; 
            RECT 49.075 36.22 49.445 36.59 ; 
            RECT 4.76 38.835 51.845 39.635 ; 
            RECT 51.475 39.05 51.845 39.42 ; 
            RECT 0.17 39.835 49.445 40.635 ; 
            RECT 49.075 40.05 49.445 40.42 ; 
            RECT 5.405 46.36 45.445 46.62 ; 
            RECT 45.075 46.305 45.445 46.675 ; 
            RECT 0.17 45.9 49.445 46.16 ; 
            RECT 49.075 45.845 49.445 46.215 ; 
            RECT 4.65 49.46 51.845 50.26 ; 
            RECT 51.475 49.675 51.845 50.045 ; 
            RECT 2.97 51.46 51.045 52.26 ; 
            RECT 50.675 51.675 51.045 52.045 ; 
            RECT 5.44 48.46 52.645 49.26 ; 
            RECT 52.275 48.675 52.645 49.045 ; 
            RECT 3.76 50.46 53.445 51.26 ; 
            RECT 53.075 50.675 53.445 51.045 ; 
            RECT 0.17 52.46 49.445 53.26 ; 
            RECT 49.075 52.675 49.445 53.045 ; 
            RECT 3.365 58.87 46.245 59.13 ; 
            RECT 45.875 58.815 46.245 59.185 ; 
            RECT 0.17 58.41 49.445 58.67 ; 
            RECT 49.075 58.355 49.445 58.725 ; 
            RECT 0.17 61.97 49.445 62.77 ; 
            RECT 49.075 62.185 49.445 62.555 ; 
            RECT 4.76 60.97 43.045 61.77 ; 
            RECT 42.675 61.185 43.045 61.555 ; 
            RECT 5.405 68.705 53.445 68.965 ; 
            RECT 53.075 68.65 53.445 69.02 ; 
            RECT 0.17 68.245 49.445 68.505 ; 
            RECT 49.075 68.19 49.445 68.56 ; 
            RECT 0.17 71.805 49.445 72.605 ; 
            RECT 49.075 72.02 49.445 72.39 ; 
            RECT 4.76 70.805 44.645 71.605 ; 
            RECT 44.275 71.02 44.645 71.39 ; 
            RECT 5.405 78.54 53.445 78.8 ; 
            RECT 53.075 78.485 53.445 78.855 ; 
            RECT 0.17 78.08 49.445 78.34 ; 
            RECT 49.075 78.025 49.445 78.395 ; 
            RECT 12.66 82.855 51.845 83.655 ; 
            RECT 51.475 83.07 51.845 83.44 ; 
            RECT 3.87 83.855 51.045 84.655 ; 
            RECT 50.675 84.07 51.045 84.44 ; 
            RECT 0.225 84.855 54.245 85.655 ; 
            RECT 53.875 85.07 54.245 85.44 ; 
            RECT 0.225 92.345 54.245 92.605 ; 
            RECT 53.875 92.29 54.245 92.66 ; 
            RECT 15.82 93.265 43.845 93.525 ; 
            RECT 43.475 93.21 43.845 93.58 ; 
            RECT 7.03 92.805 42.245 93.065 ; 
            RECT 41.875 92.75 42.245 93.12 ; 
            RECT 3.87 96.365 51.845 97.165 ; 
            RECT 51.475 96.58 51.845 96.95 ; 
            RECT 12.66 95.365 51.045 96.165 ; 
            RECT 50.675 95.58 51.045 95.95 ; 
            RECT 0.225 97.365 54.245 98.165 ; 
            RECT 53.875 97.58 54.245 97.95 ; 
            RECT 0.225 104.855 54.245 105.115 ; 
            RECT 53.875 104.8 54.245 105.17 ; 
            RECT 7.03 105.315 43.845 105.575 ; 
            RECT 43.475 105.26 43.845 105.63 ; 
            RECT 15.82 105.775 42.245 106.035 ; 
            RECT 41.875 105.72 42.245 106.09 ; 
            RECT 3.87 110.145 54.245 110.945 ; 
            RECT 53.875 110.36 54.245 110.73 ; 
            RECT 0.225 111.145 48.645 111.945 ; 
            RECT 48.275 111.36 48.645 111.73 ; 
            RECT 12.955 118.95 47.045 119.21 ; 
            RECT 46.675 118.895 47.045 119.265 ; 
            RECT 0.225 118.49 48.645 118.75 ; 
            RECT 48.275 118.435 48.645 118.805 ; 
            RECT 5.55 123.05 11.71 123.85 ; 
            RECT 3.87 124.05 8.45 124.85 ; 
            RECT 10.49 121.05 52.645 121.85 ; 
            RECT 52.275 121.265 52.645 121.635 ; 
            RECT 7.23 122.05 53.445 122.85 ; 
            RECT 53.075 122.265 53.445 122.635 ; 
            RECT 0.225 125.05 48.645 125.85 ; 
            RECT 48.275 125.265 48.645 125.635 ; 
            RECT 3.475 132.815 52.645 133.075 ; 
            RECT 52.275 132.76 52.645 133.13 ; 
            RECT 7.625 133.275 47.845 133.535 ; 
            RECT 47.475 133.22 47.845 133.59 ; 
            RECT 0.225 132.355 48.645 132.615 ; 
            RECT 48.275 132.3 48.645 132.67 ; 
            RECT 3.08 138.375 55.045 139.175 ; 
            RECT 54.675 138.59 55.045 138.96 ; 
            RECT 11.87 136.375 55.845 137.175 ; 
            RECT 55.475 136.59 55.845 136.96 ; 
            RECT 0.225 139.375 48.645 140.175 ; 
            RECT 48.275 139.59 48.645 139.96 ; 
            RECT 3.87 137.375 43.045 138.175 ; 
            RECT 42.675 137.59 43.045 137.96 ; 
            RECT 12.66 135.375 44.645 136.175 ; 
            RECT 44.275 135.59 44.645 135.96 ; 
            RECT 7.03 147.13 47.845 147.39 ; 
            RECT 47.475 147.075 47.845 147.445 ; 
            RECT 0.225 146.67 48.645 146.93 ; 
            RECT 48.275 146.615 48.645 146.985 ; 
            RECT 4.87 150.23 55.045 151.03 ; 
            RECT 54.675 150.445 55.045 150.815 ; 
            RECT 12.21 149.23 55.845 150.03 ; 
            RECT 55.475 149.445 55.845 149.815 ; 
            RECT 0.225 151.23 48.645 152.03 ; 
            RECT 48.275 151.445 48.645 151.815 ; 
            RECT 6.805 158.46 56.645 158.72 ; 
            RECT 56.275 158.405 56.645 158.775 ; 
            RECT 0.225 158 48.645 158.26 ; 
            RECT 48.275 157.945 48.645 158.315 ; 
            RECT 0.475 162.49 56.645 162.75 ; 
            RECT 56.275 162.435 56.645 162.805 ; 
            RECT 7.945 162.03 50.245 162.29 ; 
            RECT 49.875 161.975 50.245 162.345 ; 
            RECT 9.795 161.57 57.445 161.83 ; 
            RECT 57.075 161.515 57.445 161.885 ; 
            RECT 9.795 195.055 43.045 195.315 ; 
            RECT 42.675 195 43.045 195.37 ; 
            RECT 65.875 29.21 112.16 30.01 ; 
            RECT 65.875 29.425 66.245 29.795 ; 
            RECT 67.475 30.21 116.75 31.01 ; 
            RECT 67.475 30.425 67.845 30.795 ; 
            RECT 71.475 36.735 111.515 36.995 ; 
            RECT 71.475 36.68 71.845 37.05 ; 
            RECT 67.475 36.275 116.75 36.535 ; 
            RECT 67.475 36.22 67.845 36.59 ; 
            RECT 65.075 38.835 112.16 39.635 ; 
            RECT 65.075 39.05 65.445 39.42 ; 
            RECT 67.475 39.835 116.75 40.635 ; 
            RECT 67.475 40.05 67.845 40.42 ; 
            RECT 71.475 46.36 111.515 46.62 ; 
            RECT 71.475 46.305 71.845 46.675 ; 
            RECT 67.475 45.9 116.75 46.16 ; 
            RECT 67.475 45.845 67.845 46.215 ; 
            RECT 65.075 49.46 112.27 50.26 ; 
            RECT 65.075 49.675 65.445 50.045 ; 
            RECT 65.875 51.46 113.95 52.26 ; 
            RECT 65.875 51.675 66.245 52.045 ; 
            RECT 64.275 48.46 111.48 49.26 ; 
            RECT 64.275 48.675 64.645 49.045 ; 
            RECT 63.475 50.46 113.16 51.26 ; 
            RECT 63.475 50.675 63.845 51.045 ; 
            RECT 67.475 52.46 116.75 53.26 ; 
            RECT 67.475 52.675 67.845 53.045 ; 
            RECT 70.675 58.87 113.555 59.13 ; 
            RECT 70.675 58.815 71.045 59.185 ; 
            RECT 67.475 58.41 116.75 58.67 ; 
            RECT 67.475 58.355 67.845 58.725 ; 
            RECT 67.475 61.97 116.75 62.77 ; 
            RECT 67.475 62.185 67.845 62.555 ; 
            RECT 73.875 60.97 112.16 61.77 ; 
            RECT 73.875 61.185 74.245 61.555 ; 
            RECT 63.475 68.705 111.515 68.965 ; 
            RECT 63.475 68.65 63.845 69.02 ; 
            RECT 67.475 68.245 116.75 68.505 ; 
            RECT 67.475 68.19 67.845 68.56 ; 
            RECT 67.475 71.805 116.75 72.605 ; 
            RECT 67.475 72.02 67.845 72.39 ; 
            RECT 72.275 70.805 112.16 71.605 ; 
            RECT 72.275 71.02 72.645 71.39 ; 
            RECT 63.475 78.54 111.515 78.8 ; 
            RECT 63.475 78.485 63.845 78.855 ; 
            RECT 67.475 78.08 116.75 78.34 ; 
            RECT 67.475 78.025 67.845 78.395 ; 
            RECT 65.075 82.855 104.26 83.655 ; 
            RECT 65.075 83.07 65.445 83.44 ; 
            RECT 65.875 83.855 113.05 84.655 ; 
            RECT 65.875 84.07 66.245 84.44 ; 
            RECT 62.675 84.855 116.695 85.655 ; 
            RECT 62.675 85.07 63.045 85.44 ; 
            RECT 62.675 92.345 116.695 92.605 ; 
            RECT 62.675 92.29 63.045 92.66 ; 
            RECT 73.075 93.265 101.1 93.525 ; 
            RECT 73.075 93.21 73.445 93.58 ; 
            RECT 74.675 92.805 109.89 93.065 ; 
            RECT 74.675 92.75 75.045 93.12 ; 
            RECT 65.075 96.365 113.05 97.165 ; 
            RECT 65.075 96.58 65.445 96.95 ; 
            RECT 65.875 95.365 104.26 96.165 ; 
            RECT 65.875 95.58 66.245 95.95 ; 
            RECT 62.675 97.365 116.695 98.165 ; 
            RECT 62.675 97.58 63.045 97.95 ; 
            RECT 62.675 104.855 116.695 105.115 ; 
            RECT 62.675 104.8 63.045 105.17 ; 
            RECT 73.075 105.315 109.89 105.575 ; 
            RECT 73.075 105.26 73.445 105.63 ; 
            RECT 74.675 105.775 101.1 106.035 ; 
            RECT 74.675 105.72 75.045 106.09 ; 
            RECT 62.675 110.145 113.05 110.945 ; 
            RECT 62.675 110.36 63.045 110.73 ; 
            RECT 68.275 111.145 116.695 111.945 ; 
            RECT 68.275 111.36 68.645 111.73 ; 
            RECT 69.875 118.95 103.965 119.21 ; 
            RECT 69.875 118.895 70.245 119.265 ; 
            RECT 68.275 118.49 116.695 118.75 ; 
            RECT 68.275 118.435 68.645 118.805 ; 
            RECT 105.21 123.05 111.37 123.85 ; 
            RECT 108.47 124.05 113.05 124.85 ; 
            RECT 64.275 121.05 106.43 121.85 ; 
            RECT 64.275 121.265 64.645 121.635 ; 
            RECT 63.475 122.05 109.69 122.85 ; 
            RECT 63.475 122.265 63.845 122.635 ; 
            RECT 68.275 125.05 116.695 125.85 ; 
            RECT 68.275 125.265 68.645 125.635 ; 
            RECT 64.275 132.815 113.445 133.075 ; 
            RECT 64.275 132.76 64.645 133.13 ; 
            RECT 69.075 133.275 109.295 133.535 ; 
            RECT 69.075 133.22 69.445 133.59 ; 
            RECT 68.275 132.355 116.695 132.615 ; 
            RECT 68.275 132.3 68.645 132.67 ; 
            RECT 61.875 138.375 113.84 139.175 ; 
            RECT 61.875 138.59 62.245 138.96 ; 
            RECT 61.075 136.375 105.05 137.175 ; 
            RECT 61.075 136.59 61.445 136.96 ; 
            RECT 68.275 139.375 116.695 140.175 ; 
            RECT 68.275 139.59 68.645 139.96 ; 
            RECT 73.875 137.375 113.05 138.175 ; 
            RECT 73.875 137.59 74.245 137.96 ; 
            RECT 72.275 135.375 104.26 136.175 ; 
            RECT 72.275 135.59 72.645 135.96 ; 
            RECT 69.075 147.13 109.89 147.39 ; 
            RECT 69.075 147.075 69.445 147.445 ; 
            RECT 68.275 146.67 116.695 146.93 ; 
            RECT 68.275 146.615 68.645 146.985 ; 
            RECT 61.875 150.23 112.05 151.03 ; 
            RECT 61.875 150.445 62.245 150.815 ; 
            RECT 61.075 149.23 104.71 150.03 ; 
            RECT 61.075 149.445 61.445 149.815 ; 
            RECT 68.275 151.23 116.695 152.03 ; 
            RECT 68.275 151.445 68.645 151.815 ; 
            RECT 60.275 158.46 110.115 158.72 ; 
            RECT 60.275 158.405 60.645 158.775 ; 
            RECT 68.275 158 116.695 158.26 ; 
            RECT 68.275 157.945 68.645 158.315 ; 
            RECT 60.275 162.49 116.445 162.75 ; 
            RECT 60.275 162.435 60.645 162.805 ; 
            RECT 66.675 162.03 108.975 162.29 ; 
            RECT 66.675 161.975 67.045 162.345 ; 
            RECT 59.475 161.57 107.125 161.83 ; 
            RECT 59.475 161.515 59.845 161.885 ; 
            RECT 73.875 195.055 107.125 195.315 ; 
            RECT 73.875 195 74.245 195.37 ; 
            RECT 49.875 3.83 67.045 4.63 ; 
            RECT 49.875 4.045 50.245 4.415 ; 
            RECT 66.675 4.045 67.045 4.415 ; 
            RECT 56.865 4.83 61.055 5.63 ; 
            RECT 48.275 5.83 68.645 6.63 ; 
            RECT 48.275 6.045 48.645 6.415 ; 
            RECT 68.275 6.045 68.645 6.415 ; 
            RECT 49.875 12.785 67.045 13.045 ; 
            RECT 49.875 12.73 50.245 13.1 ; 
            RECT 66.675 12.73 67.045 13.1 ; 
            RECT 47.475 13.245 69.445 13.505 ; 
            RECT 47.475 13.19 47.845 13.56 ; 
            RECT 69.075 13.19 69.445 13.56 ; 
            RECT 48.275 12.325 68.645 12.585 ; 
            RECT 48.275 12.27 48.645 12.64 ; 
            RECT 68.275 12.27 68.645 12.64 ; 
            RECT 49.875 17.56 67.045 18.36 ; 
            RECT 49.875 17.775 50.245 18.145 ; 
            RECT 66.675 17.775 67.045 18.145 ; 
            RECT 49.075 18.56 67.845 19.36 ; 
            RECT 49.075 18.775 49.445 19.145 ; 
            RECT 67.475 18.775 67.845 19.145 ; 
            RECT 45.075 24.95 71.845 25.21 ; 
            RECT 45.075 24.895 45.445 25.265 ; 
            RECT 71.475 24.895 71.845 25.265 ; 
            RECT 49.075 24.49 67.845 24.75 ; 
            RECT 49.075 24.435 49.445 24.805 ; 
            RECT 67.475 24.435 67.845 24.805 ; 
            RECT 45.875 0.67 71.045 1.04 ; 
            RECT 46.675 0 70.245 0.37 ; 
        LAYER met3 ;
            RECT 49.86 4.045 50.26 162.345 ; 
            RECT 50.66 29.425 51.06 95.95 ; 
            RECT 51.46 39.05 51.86 96.95 ; 
            RECT 52.26 48.675 52.66 133.13 ; 
            RECT 53.06 50.675 53.46 195.28 ; 
            RECT 53.86 85.07 54.26 110.73 ; 
            RECT 54.66 138.59 55.06 150.815 ; 
            RECT 55.46 136.59 55.86 149.815 ; 
            RECT 56.26 148.015 56.66 162.805 ; 
            RECT 57.06 161.515 57.46 173.775 ; 
            RECT 66.66 4.045 67.06 162.345 ; 
            RECT 65.86 29.425 66.26 95.95 ; 
            RECT 65.06 39.05 65.46 96.95 ; 
            RECT 64.26 48.675 64.66 133.13 ; 
            RECT 63.46 50.675 63.86 195.28 ; 
            RECT 62.66 85.07 63.06 110.73 ; 
            RECT 61.86 138.59 62.26 150.815 ; 
            RECT 61.06 136.59 61.46 149.815 ; 
            RECT 60.26 148.015 60.66 162.805 ; 
            RECT 59.46 161.515 59.86 173.775 ; 
            RECT 17.755 173.34 39.86 194.445 ; 
            RECT 16.37 147.95 39.86 170.44 ; 
            RECT 77.06 173.34 99.165 194.445 ; 
            RECT 77.06 147.95 100.55 170.44 ; 
        LAYER met4 ;
            RECT 39.86 194.845 53.51 195.345 ; 
            RECT 39.86 173.34 57.51 173.84 ; 
            RECT 39.86 170.84 53.51 171.34 ; 
            RECT 39.86 147.95 56.71 148.45 ; 
            RECT 63.41 194.845 77.06 195.345 ; 
            RECT 59.41 173.34 77.06 173.84 ; 
            RECT 63.41 170.84 77.06 171.34 ; 
            RECT 60.21 147.95 77.06 148.45 ; 
            RECT 17.895 173.48 38.72 194.305 ; 
            RECT 39.36 173.34 39.86 194.445 ; 
            RECT 38.22 194.305 38.72 195.345 ; 
            RECT 38.22 194.845 39.86 195.345 ; 
            RECT 16.51 148.09 38.72 170.3 ; 
            RECT 39.36 147.95 39.86 170.44 ; 
            RECT 38.22 170.3 38.72 171.34 ; 
            RECT 38.22 170.84 39.86 171.34 ; 
            RECT 78.2 173.48 99.025 194.305 ; 
            RECT 77.06 173.34 77.56 194.445 ; 
            RECT 78.2 194.305 78.7 195.345 ; 
            RECT 77.06 194.845 78.7 195.345 ; 
            RECT 78.2 148.09 100.41 170.3 ; 
            RECT 77.06 147.95 77.56 170.44 ; 
            RECT 78.2 170.3 78.7 171.34 ; 
            RECT 77.06 170.84 78.7 171.34 ; 
    END 
END ccii_in 
END LIBRARY 

