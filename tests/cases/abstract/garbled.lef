VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO block
  CLASS BLOCK ;
  FOREIGN block 0 0 ;
  ORIGIN 1 0 ;
  SIZE 20 BY 20 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1 8 one 8.2 ;
    END
  END a
  OBS
    LAYER Metal3 ;
      RECT -1 0 19 7.5 ;
      RECT 1.5 7.5 19 20 ;
      RECT -1 8.7 1.5 20 ;
    LAYER Metal4 ;
      RECT -1 0 19 20 ;
  END
END block

END LIBRARY
