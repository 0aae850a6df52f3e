# Hand-written test input: a made-up macro of 100 x 80 um, not the drawn brukaz.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO brukaz
  CLASS BLOCK ;
  FOREIGN brukaz 0 0 ;
  ORIGIN 0 0 ;
  SIZE 100 BY 80 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 0 100 4 ;
        RECT 0 76 100 80 ;
        RECT 0 4 4 76 ;
        RECT 96 4 100 76 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 5 5 95 9 ;
        RECT 5 71 95 75 ;
        RECT 5 9 9 71 ;
        RECT 91 9 95 71 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.85 0 21.15 1 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.35 0 34.65 1 ;
    END
  END TRIM0
  PIN VBG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.8 0 61.2 1 ;
    END
  END VBG
  PIN IPTAT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.11 0 72.41 1 ;
    END
  END IPTAT
  OBS
    LAYER Metal1 ;
      RECT 0 0 100 80 ;
    LAYER Metal3 ;
      RECT 0 1.21 100 80 ;
    LAYER TopMetal1 ;
      RECT 0 0 100 4.2 ;
  END
END brukaz

END LIBRARY
