# A PORT RECT before any LAYER (line 11).
VERSION 5.8 ;

MACRO pinaccess_layerless
  SIZE 0.48 BY 2.94 ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
END pinaccess_layerless

END LIBRARY
