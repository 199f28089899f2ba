VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 458.160 BY 354.620 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 192.840 0.000 193.100 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 193.300 0.000 193.560 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 194.680 0.000 194.940 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 203.990 0.000 205.990 354.620 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 198.790 0.000 200.790 354.620 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 201.390 0.000 203.390 354.620 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 196.190 0.000 198.190 354.620 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 458.160 354.620 0.000 354.620 0.000 0.000 458.160 0.000 ;
    LAYER met1 ;
      POLYGON 458.160 354.620 0.000 354.620 0.000 0.000 458.160 0.000 ;
    LAYER met2 ;
      POLYGON 193.700 0.000 194.540 0.000 194.540 0.460 195.080 0.460 195.080 0.000 458.160 0.000 458.160 354.620 0.000 354.620 0.000 0.000 192.700 0.000 192.700 0.460 193.700 0.460 ;
    LAYER met3 ;
      POLYGON 458.160 354.620 0.000 354.620 0.000 0.000 458.160 0.000 ;
    LAYER met4 ;
      POLYGON 195.890 354.620 0.000 354.620 0.000 0.000 195.890 0.000 ;
      POLYGON 458.160 354.620 206.290 354.620 206.290 0.000 458.160 0.000 ;
  END
END buffer

END LIBRARY
