# A compressor with one vertical 0.9 um Metal2 jumper whose bottom is one grid step into the VSS band's spacing (0.455 um).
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
        RECT 2.000 0.455 2.200 1.355 ;
      LAYER Via1 ;
        RECT 2.005 0.505 2.195 0.695 ;
        RECT 2.005 1.115 2.195 1.305 ;
  END
END arc_cmp42_1
END LIBRARY
