VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_T
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_T 0.000 0.000 ;
    SIZE 80.000 BY 32.680 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.490 31.680 20.990 32.680 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.440 31.680 19.940 32.680 ;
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
        RECT 21.590 31.680 23.590 32.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 24.190 31.870 26.190 32.680 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 32.680 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 32.680 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 32.680 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 32.680 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 32.680 ;
  END
END OUTDRV_T

END LIBRARY
