VERSION 5.7 ;
MACRO hinge_sense
  CLASS BLOCK ;
  SIZE 240.000 BY 220.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 2.500 0.000 4.500 2.000 ;
      LAYER met3 ;
        RECT 2.500 218.000 4.500 220.000 ;
    END
  END vdd
  PIN vout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 90.000 0.000 91.000 2.000 ;
    END
  END vout
  PIN clk
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 40.000 218.000 41.000 220.000 ;
    END
  END clk
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 240.000 220.000 ;
    LAYER met4 ;
      RECT 0.000 0.000 240.000 220.000 ;
  END
END hinge_sense
END LIBRARY
