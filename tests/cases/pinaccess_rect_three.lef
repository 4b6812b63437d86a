# A RECT with three numbers (line 12).
VERSION 5.8 ;

MACRO pinaccess_three
  SIZE 0.48 BY 2.94 ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 ;
    END
  END A
END pinaccess_three

END LIBRARY
