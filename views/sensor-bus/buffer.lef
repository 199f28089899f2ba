VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 465.520 BY 363.460 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 200.200 0.000 200.460 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 200.660 0.000 200.920 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 202.040 0.000 202.300 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 211.350 0.000 213.350 363.460 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 206.150 0.000 208.150 363.460 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 208.750 0.000 210.750 363.460 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 203.550 0.000 205.550 363.460 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 465.520 363.460 0.000 363.460 0.000 0.000 465.520 0.000 ;
    LAYER met1 ;
      POLYGON 465.520 363.460 0.000 363.460 0.000 0.000 465.520 0.000 ;
    LAYER met2 ;
      POLYGON 201.060 0.000 201.900 0.000 201.900 0.460 202.440 0.460 202.440 0.000 465.520 0.000 465.520 363.460 0.000 363.460 0.000 0.000 200.060 0.000 200.060 0.460 201.060 0.460 ;
    LAYER met3 ;
      POLYGON 465.520 363.460 0.000 363.460 0.000 0.000 465.520 0.000 ;
    LAYER met4 ;
      POLYGON 203.250 363.460 0.000 363.460 0.000 0.000 203.250 0.000 ;
      POLYGON 465.520 363.460 213.650 363.460 213.650 0.000 465.520 0.000 ;
  END
END buffer

END LIBRARY
