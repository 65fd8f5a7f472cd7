VERSION 5.8 ; 
MACRO hv_nmos ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.740 BY 8.270 ;
    PIN d 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.030 1.480 7.710 1.780 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.030 7.090 7.710 7.390 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.030 0.880 7.710 1.180 ; 
        END 
    END s 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 0.430 0.430 7.840 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.640 2.430 1.940 6.090 ; 
            RECT 4.020 2.430 4.320 6.090 ; 
            RECT 6.400 2.430 6.700 6.090 ; 
            RECT 2.340 6.510 3.620 6.770 ; 
            RECT 4.720 6.510 6.000 6.770 ; 
            RECT 0.030 0.030 7.710 0.430 ; 
            RECT 0.030 7.840 7.710 8.240 ; 
            RECT 7.310 0.430 7.710 7.840 ; 
        LAYER Metal2 ;
            RECT 1.640 0.880 1.940 2.730 ; 
            RECT 4.020 1.480 4.320 2.730 ; 
            RECT 6.400 0.880 6.700 2.730 ; 
            RECT 2.830 6.490 3.130 7.390 ; 
            RECT 5.210 6.490 5.510 7.390 ; 
    END 
END hv_nmos 
END LIBRARY 

