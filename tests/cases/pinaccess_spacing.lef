# Two pins for tracks placed by the test at x = 0.24 and at 0.65 or 0.645.
# Their Metal2 landings, 0.20 wide, are then 0.21 (Mn.b) or 0.205 apart.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pinaccess_pair
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_pair 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.115 0.8 1.405 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.81 1.44 3.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 1.44 0.13 ;
    END
  END VSS
END pinaccess_pair

END LIBRARY
