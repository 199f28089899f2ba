VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buffer 0 0 ;
  SIZE 461.380 BY 1055.700 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.620 0.000 5.880 0.320 ;
    END
  END clk
  PIN din
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.080 0.000 6.340 0.320 ;
    END
  END din
  PIN oe
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.460 0.000 7.720 0.320 ;
    END
  END oe
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 16.770 0.000 18.770 1055.700 ;
    END
  END pad
  PIN vddi
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 11.570 0.000 13.570 1055.700 ;
    END
  END vddi
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 14.170 0.000 16.170 1055.700 ;
    END
  END vddio
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 8.970 0.000 10.970 1055.700 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 461.380 1055.700 0.000 1055.700 0.000 0.000 461.380 0.000 ;
    LAYER met1 ;
      POLYGON 461.380 1055.700 0.000 1055.700 0.000 0.000 461.380 0.000 ;
    LAYER met2 ;
      POLYGON 6.480 0.000 7.320 0.000 7.320 0.460 7.860 0.460 7.860 0.000 461.380 0.000 461.380 1055.700 0.000 1055.700 0.000 0.000 5.480 0.000 5.480 0.460 6.480 0.460 ;
    LAYER met3 ;
      POLYGON 461.380 1055.700 0.000 1055.700 0.000 0.000 461.380 0.000 ;
    LAYER met4 ;
      POLYGON 8.670 1055.700 0.000 1055.700 0.000 0.000 8.670 0.000 ;
      POLYGON 461.380 1055.700 19.070 1055.700 19.070 0.000 461.380 0.000 ;
  END
END buffer

END LIBRARY
