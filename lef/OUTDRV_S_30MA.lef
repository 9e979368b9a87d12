VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_S_30MA
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_S_30MA 0.000 0.000 ;
    SIZE 80.000 BY 40.220 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.280 39.220 25.680 40.220 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.690 39.220 4.090 40.220 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.690 0.000 64.650 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 28.150 39.220 74.030 40.220 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 6.560 39.220 13.810 40.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 40.220 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 40.220 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 40.220 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 40.220 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 40.220 ;
  END
END OUTDRV_S_30MA

END LIBRARY
