# A site and no MACRO (line 10 is the last).
VERSION 5.8 ;

SITE FeralSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 2.94 ;
END FeralSite

END LIBRARY
