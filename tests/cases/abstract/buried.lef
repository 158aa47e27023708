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
        RECT 4 4 6 5 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14 14 15 15 ;
    END
  END b
  OBS
    LAYER Metal3 ;
      RECT 0 0 20 3.5 ;
      RECT 0 3.5 3.5 20 ;
      RECT 6.5 3.5 20 13.5 ;
      RECT 3.5 5.5 6.5 20 ;
      RECT 6.5 13.5 13.5 20 ;
      RECT 15.5 13.5 20 20 ;
      RECT 13.5 15.5 15.5 20 ;
    LAYER Metal4 ;
      RECT 2 2 8 8 ;
      RECT 10 10 20 13.5 ;
      RECT 10 15.5 20 20 ;
      RECT 10 13.5 13.5 15.5 ;
      RECT 15.5 13.5 20 15.5 ;
    LAYER Metal5 ;
      RECT 0 0 20 20 ;
  END
END block

END LIBRARY
