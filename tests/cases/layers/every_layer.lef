# One shape in the VSS band's spacing on each layer above Metal1, the last a polygon.
VERSION 5.7 ;
MACRO arc_band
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
  OBS
      LAYER Via1 ;
        RECT 0.000 0.300 0.200 1.000 ;
      LAYER Metal2 ;
        RECT 1.000 0.300 1.200 1.000 ;
      LAYER Via2 ;
        RECT 2.000 0.300 2.200 1.000 ;
      LAYER Metal3 ;
        RECT 3.000 0.300 3.200 1.000 ;
      LAYER Via3 ;
        RECT 4.000 0.300 4.200 1.000 ;
      LAYER Metal4 ;
        RECT 5.000 0.300 5.200 1.000 ;
      LAYER Via4 ;
        RECT 6.000 0.300 6.200 1.000 ;
      LAYER Metal5 ;
        RECT 7.000 0.300 7.200 1.000 ;
      LAYER TopVia1 ;
        RECT 8.000 0.300 8.200 1.000 ;
      LAYER TopMetal1 ;
        RECT 9.000 0.300 9.200 1.000 ;
      LAYER TopVia2 ;
        RECT 10.000 0.300 10.200 1.000 ;
      LAYER TopMetal2 ;
        POLYGON 11.000 0.300 11.200 0.300 11.200 1.000
          11.000 1.000 ;
  END
END arc_band
END LIBRARY
