# ring_io_small.lef with a site width of NaN
SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE NaN BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
  END iovss
  PIN vdd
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
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
  END vss
END sg13g2_Filler200
