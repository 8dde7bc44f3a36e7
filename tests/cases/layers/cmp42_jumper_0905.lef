# A compressor with one horizontal Metal2 jumper 0.905 um long, one grid step over its budget.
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
        RECT 2.000 1.500 2.905 1.700 ;
      LAYER Via1 ;
        RECT 2.050 1.505 2.240 1.695 ;
        RECT 2.665 1.505 2.855 1.695 ;
  END
END arc_cmp42_1
END LIBRARY
