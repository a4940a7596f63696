# cockcrowref abstract, written by layout/top.py with the macro's GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cockcrowref
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cockcrowref 0 0 ;
  SIZE 367.205 BY 300.57 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 16.8 0 19.8 1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 10.8 0 13.8 1 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 215.915 0 216.305 1 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 221.255 0 221.645 1 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 220.365 0 220.755 1 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 219.475 0 219.865 1 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 218.585 0 218.975 1 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 217.695 0 218.085 1 ;
    END
  END TRIM4
  PIN TRIM5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 216.805 0 217.195 1 ;
    END
  END TRIM5
  PIN VREF
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 215.025 0 215.415 1 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 0 1 367.205 300.57 ;
    LAYER Metal2 ;
      RECT 0 1 367.205 300.57 ;
    LAYER Metal3 ;
      RECT 0 1 367.205 300.57 ;
    LAYER Metal4 ;
      RECT 0 1 367.205 300.57 ;
    LAYER Metal5 ;
      RECT 0 1 367.205 300.57 ;
    LAYER TopMetal1 ;
      RECT 0 1 367.205 300.57 ;
  END
END cockcrowref

END LIBRARY
