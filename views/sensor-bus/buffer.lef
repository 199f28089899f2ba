VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 500.480 BY 328.780 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 204.800 0.000 205.060 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 205.260 0.000 205.520 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 206.640 0.000 206.900 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 215.950 0.000 217.950 328.780 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 210.750 0.000 212.750 328.780 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 213.350 0.000 215.350 328.780 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 208.150 0.000 210.150 328.780 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 500.480 328.780 0.000 328.780 0.000 0.000 500.480 0.000 ;
    LAYER met1 ;
      POLYGON 500.480 328.780 0.000 328.780 0.000 0.000 500.480 0.000 ;
    LAYER met2 ;
      POLYGON 205.660 0.000 206.500 0.000 206.500 0.460 207.040 0.460 207.040 0.000 500.480 0.000 500.480 328.780 0.000 328.780 0.000 0.000 204.660 0.000 204.660 0.460 205.660 0.460 ;
    LAYER met3 ;
      POLYGON 500.480 328.780 0.000 328.780 0.000 0.000 500.480 0.000 ;
    LAYER met4 ;
      POLYGON 207.850 328.780 0.000 328.780 0.000 0.000 207.850 0.000 ;
      POLYGON 500.480 328.780 218.250 328.780 218.250 0.000 500.480 0.000 ;
  END
END buffer

END LIBRARY
