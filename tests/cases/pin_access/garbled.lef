VERSION 5.7 ;
MACRO garbled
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
        RECT 0.575 1.575 0.865 ;
    END
  END A
END garbled
END LIBRARY
