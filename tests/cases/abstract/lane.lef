VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO block
  CLASS BLOCK ;
  FOREIGN block 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20 BY 20 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9 9 11 10 ;
    END
  END a
  OBS
    LAYER Metal3 ;
      RECT 0 0 20 8.5 ;
      RECT 0 10.5 20 20 ;
      RECT 0 8.5 8.5 10.5 ;
      RECT 11.5 8.5 20 10.5 ;
    LAYER Metal4 ;
      RECT 0 0 8.5 20 ;
      RECT 11.5 0 20 20 ;
      RECT 8.5 10.5 11.5 20 ;
    LAYER Metal5 ;
      RECT 0 0 20 20 ;
  END
END block

END LIBRARY
