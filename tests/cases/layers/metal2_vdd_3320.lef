# A Metal2 obstruction at the edge of the VDD band's spacing (top at 3.320 um).
VERSION 5.7 ;
MACRO arc_band
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.000 1.000 2.000 2.000 ;
      LAYER Metal2 ;
        RECT 1.000 2.000 1.200 3.320 ;
  END
END arc_band
END LIBRARY
