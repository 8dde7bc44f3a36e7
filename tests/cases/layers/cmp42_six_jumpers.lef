# A compressor with its budget of six 0.9 um Metal2 jumpers and their Via1, clear of the rail bands (0.46 to 3.32 um).
VERSION 5.7 ;
MACRO arc_cmp42_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.780 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
    END
  END VSS
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.000 0.510 1.290 ;
    END
  END X1
  OBS
      LAYER Metal2 ;
        RECT 1.000 0.460 1.900 0.660 ;
      LAYER Via1 ;
        RECT 1.050 0.465 1.240 0.655 ;
        RECT 1.660 0.465 1.850 0.655 ;
      LAYER Metal2 ;
        RECT 2.500 1.500 3.400 1.700 ;
      LAYER Via1 ;
        RECT 2.550 1.505 2.740 1.695 ;
        RECT 3.160 1.505 3.350 1.695 ;
      LAYER Metal2 ;
        RECT 4.000 3.120 4.900 3.320 ;
      LAYER Via1 ;
        RECT 4.050 3.125 4.240 3.315 ;
        RECT 4.660 3.125 4.850 3.315 ;
      LAYER Metal2 ;
        RECT 6.000 0.460 6.200 1.360 ;
      LAYER Via1 ;
        RECT 6.005 0.510 6.195 0.700 ;
        RECT 6.005 1.120 6.195 1.310 ;
      LAYER Metal2 ;
        RECT 7.000 1.500 7.200 2.400 ;
      LAYER Via1 ;
        RECT 7.005 1.550 7.195 1.740 ;
        RECT 7.005 2.160 7.195 2.350 ;
      LAYER Metal2 ;
        RECT 8.000 2.420 8.200 3.320 ;
      LAYER Via1 ;
        RECT 8.005 2.470 8.195 2.660 ;
        RECT 8.005 3.080 8.195 3.270 ;
  END
END arc_cmp42_1
END LIBRARY
