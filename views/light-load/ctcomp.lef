VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ctcomp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ctcomp 0 0 ;
  SIZE 79.940 BY 49.760 ;
  SYMMETRY X Y ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 32.345 0.320 32.605 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 32.745 0.320 33.005 ;
    END
  END inp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 33.145 0.320 33.405 ;
    END
  END out
  PIN pb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 20.020 0.320 20.280 ;
    END
  END pb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 20.420 0.320 20.680 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 19.620 0.320 19.880 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 79.940 49.760 0.000 49.760 0.000 0.000 79.940 0.000 ;
    LAYER met1 ;
      POLYGON 0.000 32.205 0.000 20.820 0.460 20.820 0.460 19.480 0.000 19.480 0.000 0.000 79.940 0.000 79.940 49.760 0.000 49.760 0.000 33.545 0.460 33.545 0.460 32.205 ;
    LAYER met2 ;
      POLYGON 79.940 49.760 0.000 49.760 0.000 0.000 79.940 0.000 ;
  END
END ctcomp

END LIBRARY
