VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO strongarm
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN strongarm 0 0 ;
  SIZE 61.140 BY 31.510 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 8.235 0.320 8.495 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.820 11.435 61.140 11.695 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.035 0.320 11.295 ;
    END
  END inp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 10.635 0.320 10.895 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.820 11.835 61.140 12.095 ;
    END
  END outp
  PIN q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 25.600 0.320 25.860 ;
    END
  END q
  PIN sr_q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 9.035 0.320 9.295 ;
    END
  END sr_q
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 14.635 0.320 14.895 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.835 0.320 8.095 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 61.140 31.510 0.000 31.510 0.000 0.000 61.140 0.000 ;
    LAYER met1 ;
      POLYGON 61.140 12.235 61.140 31.510 0.000 31.510 0.000 26.000 0.460 26.000 0.460 25.460 0.000 25.460 0.000 15.035 0.460 15.035 0.460 14.495 0.000 14.495 0.000 11.435 0.460 11.435 0.460 10.495 0.000 10.495 0.000 9.435 0.460 9.435 0.460 8.895 0.000 8.895 0.000 8.635 0.460 8.635 0.460 7.695 0.000 7.695 0.000 0.000 61.140 0.000 61.140 11.295 60.680 11.295 60.680 12.235 ;
    LAYER met2 ;
      POLYGON 61.140 31.510 0.000 31.510 0.000 0.000 61.140 0.000 ;
  END
END strongarm

END LIBRARY
