# An L-shaped pin: a bar on the track at 1.26, drawn as two rectangles that meet
# at x = 0.72, and an arm down the track at x = 1.20.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pinaccess_ell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_ell 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.115 0.72 1.405 ;
        RECT 0.72 1.115 1.305 1.405 ;
        RECT 1.095 0.32 1.305 1.115 ;
    END
  END A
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
END pinaccess_ell

END LIBRARY
