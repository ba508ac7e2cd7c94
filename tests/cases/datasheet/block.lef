VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN rfin
    DIRECTION INPUT ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 30.000 4.000 40.000 ;
    END
  END rfin
  PIN rfout
    DIRECTION OUTPUT ;
    PORT
      LAYER TopMetal2 ;
        RECT 96.000 10.000 100.000 14.000 ;
    END
  END rfout
  PIN en
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 60.000 0.000 60.400 1.000 ;
    END
  END en
  PIN clk
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 20.000 0.000 20.400 1.000 ;
    END
  END clk
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 44.000 95.000 50.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 20.000 50.000 30.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
        RECT 1.000 1.000 99.000 49.000 ;
  END
END block
END LIBRARY
