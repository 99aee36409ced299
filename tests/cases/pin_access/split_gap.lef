VERSION 5.7 ;
MACRO split_gap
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
        RECT 0.575 1.575 0.715 1.785 ;
        RECT 0.725 1.575 0.865 1.785 ;
    END
  END A
END split_gap
END LIBRARY
