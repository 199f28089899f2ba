VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 446.660 BY 385.220 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 286.680 0.000 286.940 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 287.140 0.000 287.400 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 288.520 0.000 288.780 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 297.830 0.000 299.830 385.220 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 292.630 0.000 294.630 385.220 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 295.230 0.000 297.230 385.220 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 290.030 0.000 292.030 385.220 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 446.660 385.220 0.000 385.220 0.000 0.000 446.660 0.000 ;
    LAYER met1 ;
      POLYGON 446.660 385.220 0.000 385.220 0.000 0.000 446.660 0.000 ;
    LAYER met2 ;
      POLYGON 287.540 0.000 288.380 0.000 288.380 0.460 288.920 0.460 288.920 0.000 446.660 0.000 446.660 385.220 0.000 385.220 0.000 0.000 286.540 0.000 286.540 0.460 287.540 0.460 ;
    LAYER met3 ;
      POLYGON 446.660 385.220 0.000 385.220 0.000 0.000 446.660 0.000 ;
    LAYER met4 ;
      POLYGON 289.730 385.220 0.000 385.220 0.000 0.000 289.730 0.000 ;
      POLYGON 446.660 385.220 300.130 385.220 300.130 0.000 446.660 0.000 ;
  END
END buffer

END LIBRARY
