VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FILL2
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN FILL2 0.000 0.000 ;
    SIZE 0.960 BY 7.560 ;
    SYMMETRY X Y ;
    SITE FolioHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.260 0.960 7.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 0.960 0.300 ;
    END
  END VSS
END FILL2

END LIBRARY
