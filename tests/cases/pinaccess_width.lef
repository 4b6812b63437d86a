# Via1 at (0.24, 1.26) needs Metal1 0.21 wide (V1.c) and 0.29 high (V1.c1), or
# the other way round. pinaccess_fits has just the first, pinaccess_narrow is
# 0.005 narrower, pinaccess_short 0.005 lower, and pinaccess_flat has just the
# second.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pinaccess_fits
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_fits 0 0 ;
  SIZE 0.48 BY 2.94 ;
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
END pinaccess_fits

MACRO pinaccess_narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_narrow 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.34 1.405 ;
    END
  END A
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
END pinaccess_narrow

MACRO pinaccess_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_short 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.12 0.345 1.405 ;
    END
  END A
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
END pinaccess_short

MACRO pinaccess_flat
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_flat 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SYMMETRY X Y ;
  SITE FeralSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END A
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
END pinaccess_flat

END LIBRARY
