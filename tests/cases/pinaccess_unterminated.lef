# The file ends inside MACRO pinaccess_unterminated, which has no END (line 14 is the last).
VERSION 5.8 ;

MACRO pinaccess_unterminated
  SIZE 0.48 BY 2.94 ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
