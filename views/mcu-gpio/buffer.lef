VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 675.740 BY 286.960 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 444.920 0.000 445.180 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 445.380 0.000 445.640 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 446.760 0.000 447.020 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 456.070 0.000 458.070 286.960 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 450.870 0.000 452.870 286.960 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 453.470 0.000 455.470 286.960 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 448.270 0.000 450.270 286.960 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 675.740 286.960 0.000 286.960 0.000 0.000 675.740 0.000 ;
    LAYER met1 ;
      POLYGON 675.740 286.960 0.000 286.960 0.000 0.000 675.740 0.000 ;
    LAYER met2 ;
      POLYGON 445.780 0.000 446.620 0.000 446.620 0.460 447.160 0.460 447.160 0.000 675.740 0.000 675.740 286.960 0.000 286.960 0.000 0.000 444.780 0.000 444.780 0.460 445.780 0.460 ;
    LAYER met3 ;
      POLYGON 675.740 286.960 0.000 286.960 0.000 0.000 675.740 0.000 ;
    LAYER met4 ;
      POLYGON 447.970 286.960 0.000 286.960 0.000 0.000 447.970 0.000 ;
      POLYGON 675.740 286.960 458.370 286.960 458.370 0.000 675.740 0.000 ;
  END
END buffer

END LIBRARY
