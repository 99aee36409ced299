VERSION 5.7 ;
MACRO TAP
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
  SITE FlickSite ;
END TAP
MACRO INV_1
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
  SITE FlickSite ;
END INV_1
MACRO PGEN_DE
  CLASS CORE ;
  SIZE 13.920 BY 3.360 ;
  SITE FlickSite ;
END PGEN_DE
MACRO DFFCD_1
  CLASS CORE ;
END DFFCD_1
END LIBRARY
