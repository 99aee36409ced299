VERSION 5.7 ;
MACRO band_over_top
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
  SITE FlickSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 1.440 3.490 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
      LAYER Metal2 ;
        RECT 0.620 0.360 0.820 1.780 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.100 2.800 1.340 3.005 ;
  END
END band_over_top
END LIBRARY
