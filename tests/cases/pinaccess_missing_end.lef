# PIN A has no END A, so PIN Y opens inside it (line 14).
VERSION 5.8 ;

MACRO pinaccess_open
  SIZE 1.44 BY 2.94 ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.115 1.305 1.405 ;
    END
  END Y
END pinaccess_open

END LIBRARY
