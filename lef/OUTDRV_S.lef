VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_S
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_S 0.000 0.000 ;
    SIZE 80.000 BY 32.280 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.530 31.280 24.030 32.280 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.480 31.280 22.980 32.280 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.000 0.000 42.000 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 24.630 31.280 26.630 32.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 27.230 31.470 29.230 32.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 32.280 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 32.280 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 32.280 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 32.280 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 32.280 ;
  END
END OUTDRV_S

END LIBRARY
