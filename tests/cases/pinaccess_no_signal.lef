# A cell with only its rails: no signal pin to count.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pinaccess_rails
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_rails 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.81 0.48 3.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 0.48 0.13 ;
    END
  END VSS
END pinaccess_rails

END LIBRARY
