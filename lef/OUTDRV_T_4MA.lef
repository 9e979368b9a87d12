VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_T_4MA
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_T_4MA 0.000 0.000 ;
    SIZE 80.000 BY 11.870 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 70.850 10.870 72.250 11.870 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.340 10.870 9.740 11.870 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.340 0.000 70.250 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 31.000 10.870 68.000 11.870 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 12.590 10.870 18.090 11.870 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 11.870 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 11.870 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 11.870 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 11.870 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 11.870 ;
  END
END OUTDRV_T_4MA

END LIBRARY
