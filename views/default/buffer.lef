VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 514.740 BY 405.280 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 283.920 0.000 284.180 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 284.380 0.000 284.640 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 285.760 0.000 286.020 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 295.070 0.000 297.070 405.280 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 289.870 0.000 291.870 405.280 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 292.470 0.000 294.470 405.280 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 287.270 0.000 289.270 405.280 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 514.740 405.280 0.000 405.280 0.000 0.000 514.740 0.000 ;
    LAYER met1 ;
      POLYGON 514.740 405.280 0.000 405.280 0.000 0.000 514.740 0.000 ;
    LAYER met2 ;
      POLYGON 284.780 0.000 285.620 0.000 285.620 0.460 286.160 0.460 286.160 0.000 514.740 0.000 514.740 405.280 0.000 405.280 0.000 0.000 283.780 0.000 283.780 0.460 284.780 0.460 ;
    LAYER met3 ;
      POLYGON 514.740 405.280 0.000 405.280 0.000 0.000 514.740 0.000 ;
    LAYER met4 ;
      POLYGON 286.970 405.280 0.000 405.280 0.000 0.000 286.970 0.000 ;
      POLYGON 514.740 405.280 297.370 405.280 297.370 0.000 514.740 0.000 ;
  END
END buffer

END LIBRARY
