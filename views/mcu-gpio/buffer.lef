VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 529.000 BY 353.600 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 371.780 0.000 372.040 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 372.240 0.000 372.500 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 373.620 0.000 373.880 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 382.930 0.000 384.930 353.600 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 377.730 0.000 379.730 353.600 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 380.330 0.000 382.330 353.600 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 375.130 0.000 377.130 353.600 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 529.000 353.600 0.000 353.600 0.000 0.000 529.000 0.000 ;
    LAYER met1 ;
      POLYGON 529.000 353.600 0.000 353.600 0.000 0.000 529.000 0.000 ;
    LAYER met2 ;
      POLYGON 372.640 0.000 373.480 0.000 373.480 0.460 374.020 0.460 374.020 0.000 529.000 0.000 529.000 353.600 0.000 353.600 0.000 0.000 371.640 0.000 371.640 0.460 372.640 0.460 ;
    LAYER met3 ;
      POLYGON 529.000 353.600 0.000 353.600 0.000 0.000 529.000 0.000 ;
    LAYER met4 ;
      POLYGON 374.830 353.600 0.000 353.600 0.000 0.000 374.830 0.000 ;
      POLYGON 529.000 353.600 385.230 353.600 385.230 0.000 529.000 0.000 ;
  END
END buffer

END LIBRARY
