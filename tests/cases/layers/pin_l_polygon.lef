# The L-shaped pin of pin_l_corner.lef as one POLYGON, with a narrow RECT beside it in a second PORT.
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.000 1.000 1.600 1.000 1.600 1.150 1.210 1.150
          1.210 1.400 1.000 1.400 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 3.000 1.000 3.160 2.000 ;
    END
  END A
END arc_band
END LIBRARY
