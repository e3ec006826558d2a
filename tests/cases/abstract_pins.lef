VERSION 5.7 ;
MACRO made_up
  CLASS BLOCK ;
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 20.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT -1.000 3.000 0.000 4.000 ;
    END
  END a
  PIN b
    PORT
      LAYER met2 ;
        RECT 2.000 3.000 3.000 4.000 ;
    END
  END b
  PIN c
    PORT
      LAYER pwell ;
        RECT -1.000 -2.000 9.000 0.000 ;
      LAYER met4 ;
        RECT 2.000 2.000 3.000 3.000 ;
    END
  END c
  PIN d
    PORT
      LAYER met3 ;
        RECT 4.000 17.000 5.000 18.000 ;
    END
  END d
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 9.000 18.000 ;
  END
END made_up
END LIBRARY
