VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO branch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN branch 0 0 ;
  SIZE 61.730 BY 44.835 ;
  SYMMETRY X Y ;
  PIN SWP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.600 2.375 1.100 3.375 ;
    END
  END SWP
  PIN SWN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.630 2.375 61.130 3.375 ;
    END
  END SWN
  PIN FRP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 29.865 4.815 31.865 5.315 ;
    END
  END FRP
  PIN FRN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 29.865 43.735 31.865 44.235 ;
    END
  END FRN
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.255 1.585 29.255 1.875 ;
    END
  END VCM
  PIN PHI
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.365 1.890 31.365 2.300 ;
    END
  END PHI
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 19.375 0.815 20.375 1.105 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 61.730 44.835 ;
    LAYER met1 ;
      RECT 0.000 0.000 61.730 44.835 ;
    LAYER met2 ;
      RECT 0.000 0.000 61.730 44.835 ;
    LAYER met3 ;
      RECT 0.000 0.000 61.730 44.835 ;
    LAYER met4 ;
      RECT 0.000 0.000 61.730 44.835 ;
  END
END branch
END LIBRARY
