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
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 8 8 12 12 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 3 3 6 6 ;
    END
  END b
  OBS
    LAYER Metal5 ;
      RECT 0 0 20 20 ;
    LAYER TopMetal1 ;
      RECT 0 0 20 2 ;
      RECT 0 7 20 20 ;
    LAYER TopMetal2 ;
      RECT 0 0 7 2 ;
      RECT 13 0 20 20 ;
  END
END block

END LIBRARY
