VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 465.060 BY 470.560 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 255.860 0.000 256.120 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 256.320 0.000 256.580 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 257.700 0.000 257.960 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 267.010 0.000 269.010 470.560 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 261.810 0.000 263.810 470.560 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 264.410 0.000 266.410 470.560 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 259.210 0.000 261.210 470.560 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 465.060 470.560 0.000 470.560 0.000 0.000 465.060 0.000 ;
    LAYER met1 ;
      POLYGON 465.060 470.560 0.000 470.560 0.000 0.000 465.060 0.000 ;
    LAYER met2 ;
      POLYGON 256.720 0.000 257.560 0.000 257.560 0.460 258.100 0.460 258.100 0.000 465.060 0.000 465.060 470.560 0.000 470.560 0.000 0.000 255.720 0.000 255.720 0.460 256.720 0.460 ;
    LAYER met3 ;
      POLYGON 465.060 470.560 0.000 470.560 0.000 0.000 465.060 0.000 ;
    LAYER met4 ;
      POLYGON 258.910 470.560 0.000 470.560 0.000 0.000 258.910 0.000 ;
      POLYGON 465.060 470.560 269.310 470.560 269.310 0.000 465.060 0.000 ;
  END
END buffer

END LIBRARY
