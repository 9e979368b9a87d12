VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_S_16MA
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_S_16MA 0.000 0.000 ;
    SIZE 80.000 BY 14.045 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.020 13.045 77.420 14.045 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.170 13.045 4.570 14.045 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.170 0.000 75.420 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 35.150 13.045 73.550 14.045 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 7.040 13.045 23.000 14.045 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 14.045 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 14.045 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 14.045 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 14.045 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 14.045 ;
  END
END OUTDRV_S_16MA

END LIBRARY
