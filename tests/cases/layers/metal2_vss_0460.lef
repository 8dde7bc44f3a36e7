# A Metal2 pin at the edge of the VSS band's spacing (bottom at 0.460 um).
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
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.000 0.460 1.200 2.000 ;
    END
  END A
END arc_band
END LIBRARY
