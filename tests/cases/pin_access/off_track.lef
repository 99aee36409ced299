VERSION 5.7 ;
MACRO off_track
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
        RECT 0.575 1.595 0.865 1.805 ;
    END
  END A
END off_track
END LIBRARY
