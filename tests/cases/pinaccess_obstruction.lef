# A Metal2 obstruction 0.21 (Mn.b) and 0.205 from the landing at (0.24, 1.26),
# whose right edge is at 0.34. The Metal1 obstruction is not in the way.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pinaccess_obstruction_kept
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_obstruction_kept 0 0 ;
  SIZE 0.96 BY 2.94 ;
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
        RECT 0 2.81 0.96 3.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 0.96 0.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.55 0.5 0.75 2.5 ;
    LAYER Metal1 ;
      RECT 0.53 0 0.69 0.92 ;
  END
END pinaccess_obstruction_kept

MACRO pinaccess_obstruction_close
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinaccess_obstruction_close 0 0 ;
  SIZE 0.96 BY 2.94 ;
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
        RECT 0 2.81 0.96 3.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 0.96 0.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.545 0.5 0.745 2.5 ;
  END
END pinaccess_obstruction_close

END LIBRARY
