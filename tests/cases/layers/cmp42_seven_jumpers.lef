# A compressor with seven Metal2 jumpers of 0.5 um, one over its budget of six.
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
        RECT 1.000 1.500 1.500 1.700 ;
      LAYER Via1 ;
        RECT 1.050 1.505 1.240 1.695 ;
        RECT 1.260 1.505 1.450 1.695 ;
      LAYER Metal2 ;
        RECT 2.500 1.500 3.000 1.700 ;
      LAYER Via1 ;
        RECT 2.550 1.505 2.740 1.695 ;
        RECT 2.760 1.505 2.950 1.695 ;
      LAYER Metal2 ;
        RECT 4.000 1.500 4.500 1.700 ;
      LAYER Via1 ;
        RECT 4.050 1.505 4.240 1.695 ;
        RECT 4.260 1.505 4.450 1.695 ;
      LAYER Metal2 ;
        RECT 5.500 1.500 6.000 1.700 ;
      LAYER Via1 ;
        RECT 5.550 1.505 5.740 1.695 ;
        RECT 5.760 1.505 5.950 1.695 ;
      LAYER Metal2 ;
        RECT 7.000 1.500 7.500 1.700 ;
      LAYER Via1 ;
        RECT 7.050 1.505 7.240 1.695 ;
        RECT 7.260 1.505 7.450 1.695 ;
      LAYER Metal2 ;
        RECT 8.500 1.500 9.000 1.700 ;
      LAYER Via1 ;
        RECT 8.550 1.505 8.740 1.695 ;
        RECT 8.760 1.505 8.950 1.695 ;
      LAYER Metal2 ;
        RECT 10.000 1.500 10.200 2.000 ;
      LAYER Via1 ;
        RECT 10.005 1.550 10.195 1.740 ;
        RECT 10.005 1.760 10.195 1.950 ;
  END
END arc_cmp42_1
END LIBRARY
