VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_S_4MA
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_S_4MA 0.000 0.000 ;
    SIZE 80.000 BY 11.670 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.190 10.670 60.590 11.670 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.000 10.670 21.400 11.670 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.000 0.000 58.590 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 40.760 10.670 56.720 11.670 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 23.870 10.670 28.610 11.670 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 11.670 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 11.670 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 11.670 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 11.670 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 11.670 ;
  END
END OUTDRV_S_4MA

END LIBRARY
