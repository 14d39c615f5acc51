VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO branch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN branch 0 0 ;
  SIZE 60.530 BY 43.635 ;
  SYMMETRY X Y ;
  PIN SWP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.775 0.500 2.775 ;
    END
  END SWP
  PIN SWN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.030 1.775 60.530 2.775 ;
    END
  END SWN
  PIN FRP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 29.265 4.215 31.265 4.715 ;
    END
  END FRP
  PIN FRN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 29.265 43.135 31.265 43.635 ;
    END
  END FRN
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.655 0.985 28.655 1.275 ;
    END
  END VCM
  PIN PHI
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 29.765 1.290 30.765 1.700 ;
    END
  END PHI
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 18.775 0.215 19.775 0.505 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 60.530 43.635 ;
    LAYER met1 ;
      RECT 0.000 0.000 60.530 43.635 ;
    LAYER met2 ;
      RECT 0.000 0.000 60.530 43.635 ;
    LAYER met3 ;
      RECT 0.000 0.000 60.530 43.635 ;
    LAYER met4 ;
      RECT 0.000 0.000 60.530 43.635 ;
  END
END branch
END LIBRARY
