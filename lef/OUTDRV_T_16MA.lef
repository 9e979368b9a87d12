VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OUTDRV_T_16MA
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN OUTDRV_T_16MA 0.000 0.000 ;
    SIZE 80.000 BY 14.320 ;
    SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.430 13.320 77.830 14.320 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.760 13.320 4.160 14.320 ;
    END
  END NG
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.760 0.000 75.830 1.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 34.040 13.320 73.960 14.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 7.010 13.320 21.510 14.320 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 14.320 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 80.000 14.320 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 80.000 14.320 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 14.320 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 14.320 ;
  END
END OUTDRV_T_16MA

END LIBRARY
