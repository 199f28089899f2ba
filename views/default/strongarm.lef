VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO strongarm
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN strongarm 0 0 ;
  SIZE 61.140 BY 33.110 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 9.035 0.320 9.295 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.820 12.235 61.140 12.495 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.835 0.320 12.095 ;
    END
  END inp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.435 0.320 11.695 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.820 12.635 61.140 12.895 ;
    END
  END outp
  PIN q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 27.200 0.320 27.460 ;
    END
  END q
  PIN sr_q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 9.835 0.320 10.095 ;
    END
  END sr_q
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 15.835 0.320 16.095 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 8.235 0.320 8.495 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 61.140 33.110 0.000 33.110 0.000 0.000 61.140 0.000 ;
    LAYER met1 ;
      POLYGON 61.140 13.035 61.140 33.110 0.000 33.110 0.000 27.600 0.460 27.600 0.460 27.060 0.000 27.060 0.000 16.235 0.460 16.235 0.460 15.695 0.000 15.695 0.000 12.235 0.460 12.235 0.460 11.295 0.000 11.295 0.000 10.235 0.460 10.235 0.460 9.695 0.000 9.695 0.000 9.435 0.460 9.435 0.460 8.895 0.000 8.895 0.000 8.635 0.460 8.635 0.460 8.095 0.000 8.095 0.000 0.000 61.140 0.000 61.140 12.095 60.680 12.095 60.680 13.035 ;
    LAYER met2 ;
      POLYGON 61.140 33.110 0.000 33.110 0.000 0.000 61.140 0.000 ;
  END
END strongarm

END LIBRARY
