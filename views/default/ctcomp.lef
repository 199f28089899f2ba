VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ctcomp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ctcomp 0 0 ;
  SIZE 104.370 BY 49.040 ;
  SYMMETRY X Y ;
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 20.020 0.320 20.280 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 20.420 0.320 20.680 ;
    END
  END inp
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 36.465 0.320 36.725 ;
    END
  END out
  PIN pb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 19.620 0.320 19.880 ;
    END
  END pb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 20.820 0.320 21.080 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 21.220 0.320 21.480 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 104.370 49.040 0.000 49.040 0.000 0.000 104.370 0.000 ;
    LAYER met1 ;
      POLYGON 0.000 19.480 0.000 0.000 104.370 0.000 104.370 49.040 0.000 49.040 0.000 36.865 0.460 36.865 0.460 36.325 0.000 36.325 0.000 21.620 0.460 21.620 0.460 19.480 ;
    LAYER met2 ;
      POLYGON 104.370 49.040 0.000 49.040 0.000 0.000 104.370 0.000 ;
  END
END ctcomp

END LIBRARY
