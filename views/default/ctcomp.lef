VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ctcomp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ctcomp 0 0 ;
  SIZE 78.090 BY 49.360 ;
  SYMMETRY X Y ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 31.945 0.320 32.205 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 32.345 0.320 32.605 ;
    END
  END inp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 32.745 0.320 33.005 ;
    END
  END out
  PIN pb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.475 0.320 6.735 ;
    END
  END pb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.075 0.320 6.335 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.675 0.320 5.935 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 78.090 49.360 0.000 49.360 0.000 0.000 78.090 0.000 ;
    LAYER met1 ;
      POLYGON 0.000 31.805 0.000 6.875 0.460 6.875 0.460 5.535 0.000 5.535 0.000 0.000 78.090 0.000 78.090 49.360 0.000 49.360 0.000 33.145 0.460 33.145 0.460 31.805 ;
    LAYER met2 ;
      POLYGON 78.090 49.360 0.000 49.360 0.000 0.000 78.090 0.000 ;
  END
END ctcomp

END LIBRARY
