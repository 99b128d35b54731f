# Written by captune_sizer build from designs/dpccii.toml. Do not edit; rebuild with make.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ccii_out ; 
    CLASS BLOCK  ;
    FOREIGN ccii_out  ;
    ORIGIN 0 0 ;
    SIZE 208.24 BY 180.81 ;
    PIN yp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 87.52 0 87.92 180.81 ; 
        END 
    END yp 
    PIN yn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 120.32 0 120.72 180.81 ; 
        END 
    END yn 
    PIN xp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 88.32 0 88.72 180.81 ; 
        END 
    END xp 
    PIN xn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 119.52 0 119.92 180.81 ; 
        END 
    END xn 
    PIN xsp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 89.12 0 89.52 180.81 ; 
        END 
    END xsp 
    PIN xsn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 118.72 0 119.12 180.81 ; 
        END 
    END xsn 
    PIN zp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 89.92 0 90.32 180.81 ; 
        END 
    END zp 
    PIN zn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 117.92 0 118.32 180.81 ; 
        END 
    END zn 
    PIN vbn 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 90.72 0 91.12 180.81 ; 
                RECT 117.12 0 117.52 180.81 ; 
        END 
    END vbn 
    PIN vbnc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 91.52 0 91.92 180.81 ; 
                RECT 116.32 0 116.72 180.81 ; 
        END 
    END vbnc 
    PIN vbp 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 92.32 0 92.72 180.81 ; 
                RECT 115.52 0 115.92 180.81 ; 
        END 
    END vbp 
    PIN vbpc 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 93.12 0 93.52 180.81 ; 
                RECT 114.72 0 115.12 180.81 ; 
        END 
    END vbpc 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 93.92 0 94.32 180.81 ; 
                RECT 113.92 0 114.32 180.81 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 94.72 0 95.12 180.81 ; 
                RECT 113.12 0 113.52 180.81 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 208.24 180.81 ; 
        LAYER met1 ;
            RECT 0 0 208.24 180.81 ; 
        LAYER met2 ;
            RECT 18.76 27.715 96.705 28.515 ; 
            RECT 96.335 27.93 96.705 28.3 ; 
            RECT 0.17 28.715 95.105 29.515 ; 
            RECT 94.735 28.93 95.105 29.3 ; 
            RECT 39.485 36.365 91.105 36.625 ; 
            RECT 90.735 36.31 91.105 36.68 ; 
            RECT 0.17 35.905 95.105 36.165 ; 
            RECT 94.735 35.85 95.105 36.22 ; 
            RECT 18.76 38.465 97.505 39.265 ; 
            RECT 97.135 38.68 97.505 39.05 ; 
            RECT 0.17 39.465 95.105 40.265 ; 
            RECT 94.735 39.68 95.105 40.05 ; 
            RECT 39.485 47.115 91.105 47.375 ; 
            RECT 90.735 47.06 91.105 47.43 ; 
            RECT 0.17 46.655 95.105 46.915 ; 
            RECT 94.735 46.6 95.105 46.97 ; 
            RECT 4.65 51.215 97.505 52.015 ; 
            RECT 97.135 51.43 97.505 51.8 ; 
            RECT 2.97 53.215 96.705 54.015 ; 
            RECT 96.335 53.43 96.705 53.8 ; 
            RECT 5.44 50.215 98.305 51.015 ; 
            RECT 97.935 50.43 98.305 50.8 ; 
            RECT 3.76 52.215 99.105 53.015 ; 
            RECT 98.735 52.43 99.105 52.8 ; 
            RECT 0.17 54.215 95.105 55.015 ; 
            RECT 94.735 54.43 95.105 54.8 ; 
            RECT 10.62 49.215 88.705 50.015 ; 
            RECT 88.335 49.43 88.705 49.8 ; 
            RECT 25.635 62.4 99.105 62.66 ; 
            RECT 98.735 62.345 99.105 62.715 ; 
            RECT 3.365 61.94 91.905 62.2 ; 
            RECT 91.535 61.885 91.905 62.255 ; 
            RECT 0.17 61.48 95.105 61.74 ; 
            RECT 94.735 61.425 95.105 61.795 ; 
            RECT 0.17 65.5 95.105 66.3 ; 
            RECT 94.735 65.715 95.105 66.085 ; 
            RECT 10.76 64.5 90.305 65.3 ; 
            RECT 89.935 64.715 90.305 65.085 ; 
            RECT 25.775 73.225 99.105 73.485 ; 
            RECT 98.735 73.17 99.105 73.54 ; 
            RECT 0.17 72.765 95.105 73.025 ; 
            RECT 94.735 72.71 95.105 73.08 ; 
            RECT 12.66 77.54 97.505 78.34 ; 
            RECT 97.135 77.755 97.505 78.125 ; 
            RECT 3.87 78.54 96.705 79.34 ; 
            RECT 96.335 78.755 96.705 79.125 ; 
            RECT 0.225 79.54 99.905 80.34 ; 
            RECT 99.535 79.755 99.905 80.125 ; 
            RECT 0.225 87.03 99.905 87.29 ; 
            RECT 99.535 86.975 99.905 87.345 ; 
            RECT 15.82 87.95 89.505 88.21 ; 
            RECT 89.135 87.895 89.505 88.265 ; 
            RECT 7.03 87.49 87.905 87.75 ; 
            RECT 87.535 87.435 87.905 87.805 ; 
            RECT 3.87 91.05 97.505 91.85 ; 
            RECT 97.135 91.265 97.505 91.635 ; 
            RECT 12.66 90.05 96.705 90.85 ; 
            RECT 96.335 90.265 96.705 90.635 ; 
            RECT 0.225 92.05 99.905 92.85 ; 
            RECT 99.535 92.265 99.905 92.635 ; 
            RECT 0.225 99.54 99.905 99.8 ; 
            RECT 99.535 99.485 99.905 99.855 ; 
            RECT 7.03 100 89.505 100.26 ; 
            RECT 89.135 99.945 89.505 100.315 ; 
            RECT 15.82 100.46 87.905 100.72 ; 
            RECT 87.535 100.405 87.905 100.775 ; 
            RECT 24.29 110.83 35.03 111.63 ; 
            RECT 16.53 111.83 31.77 112.63 ; 
            RECT 33.81 108.83 98.305 109.63 ; 
            RECT 97.935 109.045 98.305 109.415 ; 
            RECT 30.55 109.83 99.105 110.63 ; 
            RECT 98.735 110.045 99.105 110.415 ; 
            RECT 36.28 107.83 100.705 108.63 ; 
            RECT 100.335 108.045 100.705 108.415 ; 
            RECT 41.91 105.83 101.505 106.63 ; 
            RECT 101.135 106.045 101.505 106.415 ; 
            RECT 3.87 112.83 99.905 113.63 ; 
            RECT 99.535 113.045 99.905 113.415 ; 
            RECT 0.225 113.83 94.305 114.63 ; 
            RECT 93.935 114.045 94.305 114.415 ; 
            RECT 37.07 106.83 88.705 107.63 ; 
            RECT 88.335 107.045 88.705 107.415 ; 
            RECT 42.7 104.83 90.305 105.63 ; 
            RECT 89.935 105.045 90.305 105.415 ; 
            RECT 17.675 121.91 98.305 122.17 ; 
            RECT 97.935 121.855 98.305 122.225 ; 
            RECT 8.215 121.45 92.705 121.71 ; 
            RECT 92.335 121.395 92.705 121.765 ; 
            RECT 30.945 122.37 93.505 122.63 ; 
            RECT 93.135 122.315 93.505 122.685 ; 
            RECT 0.225 120.99 94.305 121.25 ; 
            RECT 93.935 120.935 94.305 121.305 ; 
            RECT 10.87 124.47 100.705 125.27 ; 
            RECT 100.335 124.685 100.705 125.055 ; 
            RECT 0.225 125.47 94.305 126.27 ; 
            RECT 93.935 125.685 94.305 126.055 ; 
            RECT 43.045 133.135 102.305 133.395 ; 
            RECT 101.935 133.08 102.305 133.45 ; 
            RECT 0.225 132.675 94.305 132.935 ; 
            RECT 93.935 132.62 94.305 132.99 ; 
            RECT 10.87 135.235 101.505 136.035 ; 
            RECT 101.135 135.45 101.505 135.82 ; 
            RECT 0.225 136.235 94.305 137.035 ; 
            RECT 93.935 136.45 94.305 136.82 ; 
            RECT 43.045 143.9 102.305 144.16 ; 
            RECT 101.935 143.845 102.305 144.215 ; 
            RECT 0.225 143.44 94.305 143.7 ; 
            RECT 93.935 143.385 94.305 143.755 ; 
            RECT 0.475 147.93 102.305 148.19 ; 
            RECT 101.935 147.875 102.305 148.245 ; 
            RECT 7.945 147.47 95.905 147.73 ; 
            RECT 95.535 147.415 95.905 147.785 ; 
            RECT 9.795 147.01 103.105 147.27 ; 
            RECT 102.735 146.955 103.105 147.325 ; 
            RECT 9.795 180.495 88.705 180.755 ; 
            RECT 88.335 180.44 88.705 180.81 ; 
            RECT 111.535 27.715 189.48 28.515 ; 
            RECT 111.535 27.93 111.905 28.3 ; 
            RECT 113.135 28.715 208.07 29.515 ; 
            RECT 113.135 28.93 113.505 29.3 ; 
            RECT 117.135 36.365 168.755 36.625 ; 
            RECT 117.135 36.31 117.505 36.68 ; 
            RECT 113.135 35.905 208.07 36.165 ; 
            RECT 113.135 35.85 113.505 36.22 ; 
            RECT 110.735 38.465 189.48 39.265 ; 
            RECT 110.735 38.68 111.105 39.05 ; 
            RECT 113.135 39.465 208.07 40.265 ; 
            RECT 113.135 39.68 113.505 40.05 ; 
            RECT 117.135 47.115 168.755 47.375 ; 
            RECT 117.135 47.06 117.505 47.43 ; 
            RECT 113.135 46.655 208.07 46.915 ; 
            RECT 113.135 46.6 113.505 46.97 ; 
            RECT 110.735 51.215 203.59 52.015 ; 
            RECT 110.735 51.43 111.105 51.8 ; 
            RECT 111.535 53.215 205.27 54.015 ; 
            RECT 111.535 53.43 111.905 53.8 ; 
            RECT 109.935 50.215 202.8 51.015 ; 
            RECT 109.935 50.43 110.305 50.8 ; 
            RECT 109.135 52.215 204.48 53.015 ; 
            RECT 109.135 52.43 109.505 52.8 ; 
            RECT 113.135 54.215 208.07 55.015 ; 
            RECT 113.135 54.43 113.505 54.8 ; 
            RECT 119.535 49.215 197.62 50.015 ; 
            RECT 119.535 49.43 119.905 49.8 ; 
            RECT 109.135 62.4 182.605 62.66 ; 
            RECT 109.135 62.345 109.505 62.715 ; 
            RECT 116.335 61.94 204.875 62.2 ; 
            RECT 116.335 61.885 116.705 62.255 ; 
            RECT 113.135 61.48 208.07 61.74 ; 
            RECT 113.135 61.425 113.505 61.795 ; 
            RECT 113.135 65.5 208.07 66.3 ; 
            RECT 113.135 65.715 113.505 66.085 ; 
            RECT 117.935 64.5 197.48 65.3 ; 
            RECT 117.935 64.715 118.305 65.085 ; 
            RECT 109.135 73.225 182.465 73.485 ; 
            RECT 109.135 73.17 109.505 73.54 ; 
            RECT 113.135 72.765 208.07 73.025 ; 
            RECT 113.135 72.71 113.505 73.08 ; 
            RECT 110.735 77.54 195.58 78.34 ; 
            RECT 110.735 77.755 111.105 78.125 ; 
            RECT 111.535 78.54 204.37 79.34 ; 
            RECT 111.535 78.755 111.905 79.125 ; 
            RECT 108.335 79.54 208.015 80.34 ; 
            RECT 108.335 79.755 108.705 80.125 ; 
            RECT 108.335 87.03 208.015 87.29 ; 
            RECT 108.335 86.975 108.705 87.345 ; 
            RECT 118.735 87.95 192.42 88.21 ; 
            RECT 118.735 87.895 119.105 88.265 ; 
            RECT 120.335 87.49 201.21 87.75 ; 
            RECT 120.335 87.435 120.705 87.805 ; 
            RECT 110.735 91.05 204.37 91.85 ; 
            RECT 110.735 91.265 111.105 91.635 ; 
            RECT 111.535 90.05 195.58 90.85 ; 
            RECT 111.535 90.265 111.905 90.635 ; 
            RECT 108.335 92.05 208.015 92.85 ; 
            RECT 108.335 92.265 108.705 92.635 ; 
            RECT 108.335 99.54 208.015 99.8 ; 
            RECT 108.335 99.485 108.705 99.855 ; 
            RECT 118.735 100 201.21 100.26 ; 
            RECT 118.735 99.945 119.105 100.315 ; 
            RECT 120.335 100.46 192.42 100.72 ; 
            RECT 120.335 100.405 120.705 100.775 ; 
            RECT 173.21 110.83 183.95 111.63 ; 
            RECT 176.47 111.83 191.71 112.63 ; 
            RECT 109.935 108.83 174.43 109.63 ; 
            RECT 109.935 109.045 110.305 109.415 ; 
            RECT 109.135 109.83 177.69 110.63 ; 
            RECT 109.135 110.045 109.505 110.415 ; 
            RECT 107.535 107.83 171.96 108.63 ; 
            RECT 107.535 108.045 107.905 108.415 ; 
            RECT 106.735 105.83 166.33 106.63 ; 
            RECT 106.735 106.045 107.105 106.415 ; 
            RECT 108.335 112.83 204.37 113.63 ; 
            RECT 108.335 113.045 108.705 113.415 ; 
            RECT 113.935 113.83 208.015 114.63 ; 
            RECT 113.935 114.045 114.305 114.415 ; 
            RECT 119.535 106.83 171.17 107.63 ; 
            RECT 119.535 107.045 119.905 107.415 ; 
            RECT 117.935 104.83 165.54 105.63 ; 
            RECT 117.935 105.045 118.305 105.415 ; 
            RECT 109.935 121.91 190.565 122.17 ; 
            RECT 109.935 121.855 110.305 122.225 ; 
            RECT 115.535 121.45 200.025 121.71 ; 
            RECT 115.535 121.395 115.905 121.765 ; 
            RECT 114.735 122.37 177.295 122.63 ; 
            RECT 114.735 122.315 115.105 122.685 ; 
            RECT 113.935 120.99 208.015 121.25 ; 
            RECT 113.935 120.935 114.305 121.305 ; 
            RECT 107.535 124.47 197.37 125.27 ; 
            RECT 107.535 124.685 107.905 125.055 ; 
            RECT 113.935 125.47 208.015 126.27 ; 
            RECT 113.935 125.685 114.305 126.055 ; 
            RECT 105.935 133.135 165.195 133.395 ; 
            RECT 105.935 133.08 106.305 133.45 ; 
            RECT 113.935 132.675 208.015 132.935 ; 
            RECT 113.935 132.62 114.305 132.99 ; 
            RECT 106.735 135.235 197.37 136.035 ; 
            RECT 106.735 135.45 107.105 135.82 ; 
            RECT 113.935 136.235 208.015 137.035 ; 
            RECT 113.935 136.45 114.305 136.82 ; 
            RECT 105.935 143.9 165.195 144.16 ; 
            RECT 105.935 143.845 106.305 144.215 ; 
            RECT 113.935 143.44 208.015 143.7 ; 
            RECT 113.935 143.385 114.305 143.755 ; 
            RECT 105.935 147.93 207.765 148.19 ; 
            RECT 105.935 147.875 106.305 148.245 ; 
            RECT 112.335 147.47 200.295 147.73 ; 
            RECT 112.335 147.415 112.705 147.785 ; 
            RECT 105.135 147.01 198.445 147.27 ; 
            RECT 105.135 146.955 105.505 147.325 ; 
            RECT 119.535 180.495 198.445 180.755 ; 
            RECT 119.535 180.44 119.905 180.81 ; 
            RECT 95.535 3.83 117.255 4.63 ; 
            RECT 95.535 4.045 95.905 4.415 ; 
            RECT 112.335 4.045 112.705 4.415 ; 
            RECT 97.985 4.83 118.045 5.63 ; 
            RECT 87.34 5.83 120.9 6.63 ; 
            RECT 93.935 6.045 94.305 6.415 ; 
            RECT 113.935 6.045 114.305 6.415 ; 
            RECT 95.535 12.79 112.705 13.05 ; 
            RECT 95.535 12.735 95.905 13.105 ; 
            RECT 112.335 12.735 112.705 13.105 ; 
            RECT 93.135 13.25 117.255 13.51 ; 
            RECT 93.135 13.195 93.505 13.565 ; 
            RECT 114.735 13.195 115.105 13.565 ; 
            RECT 87.34 12.33 120.9 12.59 ; 
            RECT 93.935 12.275 94.305 12.645 ; 
            RECT 113.935 12.275 114.305 12.645 ; 
            RECT 91.875 17.565 112.705 18.365 ; 
            RECT 95.535 17.78 95.905 18.15 ; 
            RECT 112.335 17.78 112.705 18.15 ; 
            RECT 87.285 18.565 113.505 19.365 ; 
            RECT 94.735 18.78 95.105 19.15 ; 
            RECT 113.135 18.78 113.505 19.15 ; 
            RECT 90.735 23.455 117.505 23.715 ; 
            RECT 90.735 23.4 91.105 23.77 ; 
            RECT 117.135 23.4 117.505 23.77 ; 
            RECT 87.285 22.995 113.505 23.255 ; 
            RECT 94.735 22.94 95.105 23.31 ; 
            RECT 113.135 22.94 113.505 23.31 ; 
            RECT 91.535 0.67 116.705 1.04 ; 
            RECT 92.335 0 115.905 0.37 ; 
        LAYER met3 ;
            RECT 95.52 4.045 95.92 147.785 ; 
            RECT 96.32 27.93 96.72 90.635 ; 
            RECT 97.12 38.68 97.52 91.635 ; 
            RECT 97.92 50.43 98.32 122.225 ; 
            RECT 98.72 52.43 99.12 180.72 ; 
            RECT 99.52 79.755 99.92 113.415 ; 
            RECT 100.32 108.045 100.72 125.055 ; 
            RECT 101.12 106.045 101.52 135.82 ; 
            RECT 101.92 107.31 102.32 148.245 ; 
            RECT 102.72 132.7 103.12 147.325 ; 
            RECT 112.32 4.045 112.72 147.785 ; 
            RECT 111.52 27.93 111.92 90.635 ; 
            RECT 110.72 38.68 111.12 91.635 ; 
            RECT 109.92 50.43 110.32 122.225 ; 
            RECT 109.12 52.43 109.52 180.72 ; 
            RECT 108.32 79.755 108.72 113.415 ; 
            RECT 107.52 108.045 107.92 125.055 ; 
            RECT 106.72 106.045 107.12 135.82 ; 
            RECT 105.92 107.31 106.32 148.245 ; 
            RECT 105.12 132.7 105.52 147.325 ; 
            RECT 37.27 132.635 85.52 179.885 ; 
            RECT 62.03 107.245 85.52 129.735 ; 
            RECT 122.72 132.635 170.97 179.885 ; 
            RECT 122.72 107.245 146.21 129.735 ; 
        LAYER met4 ;
            RECT 85.52 180.285 99.17 180.785 ; 
            RECT 85.52 132.635 103.17 133.135 ; 
            RECT 85.52 130.135 99.17 130.635 ; 
            RECT 85.52 107.245 102.37 107.745 ; 
            RECT 109.07 180.285 122.72 180.785 ; 
            RECT 105.07 132.635 122.72 133.135 ; 
            RECT 109.07 130.135 122.72 130.635 ; 
            RECT 105.87 107.245 122.72 107.745 ; 
            RECT 37.41 132.775 84.38 179.745 ; 
            RECT 85.02 132.635 85.52 179.885 ; 
            RECT 83.88 179.745 84.38 180.785 ; 
            RECT 83.88 180.285 85.52 180.785 ; 
            RECT 62.17 107.385 84.38 129.595 ; 
            RECT 85.02 107.245 85.52 129.735 ; 
            RECT 83.88 129.595 84.38 130.635 ; 
            RECT 83.88 130.135 85.52 130.635 ; 
            RECT 123.86 132.775 170.83 179.745 ; 
            RECT 122.72 132.635 123.22 179.885 ; 
            RECT 123.86 179.745 124.36 180.785 ; 
            RECT 122.72 180.285 124.36 180.785 ; 
            RECT 123.86 107.385 146.07 129.595 ; 
            RECT 122.72 107.245 123.22 129.735 ; 
            RECT 123.86 129.595 124.36 130.635 ; 
            RECT 122.72 130.135 124.36 130.635 ; 
    END 
END ccii_out 
END LIBRARY 

