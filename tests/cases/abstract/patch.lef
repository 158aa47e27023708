VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO block
  CLASS BLOCK ;
  FOREIGN block 0 0 ;
  ORIGIN 0 0 ;
  SIZE 60 BY 40 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 20 20 22 22 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 0 60 3 ;
    END
  END vss
  OBS
    LAYER Metal4 ;
      RECT 0 0 60 40 ;
    LAYER Metal5 ;
      RECT 0 0 60 40 ;
  END
END block

END LIBRARY
