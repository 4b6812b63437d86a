# A RECT with a letter l for the digit 1 (line 12).
VERSION 5.8 ;

MACRO pinaccess_garbled
  SIZE 0.48 BY 2.94 ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 l.405 ;
    END
  END A
END pinaccess_garbled

END LIBRARY
