VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO qg_filler
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
  END iovdd
  PIN iovss
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 1.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
  END iovss
  PIN vdd
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 1.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 1.000 155.800 ;
    END
  END vdd
  PIN vss
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 1.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 1.000 180.000 ;
  END
END qg_filler

MACRO qg_pad_in
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END qg_pad_in

MACRO qg_pad_power
    CLASS PAD POWER ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END qg_pad_power

MACRO qg_corner
    CLASS PAD SPACER ;
    SIZE 180.000 BY 180.000 ;
END qg_corner

END LIBRARY
