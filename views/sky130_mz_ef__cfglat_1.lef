VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sky130_mz_ef__cfglat_1
  CLASS CORE ;
  FOREIGN sky130_mz_ef__cfglat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.054000 ;
    ANTENNADIFFAREA 0.104400 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.195 0.255 2.860 ;
        RECT 0.085 0.995 0.385 1.195 ;
        RECT 0.215 0.425 0.385 0.995 ;
        RECT 0.215 0.255 0.620 0.425 ;
    END
  END BL
  PIN WL
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.108000 ;
    PORT
      LAYER li1 ;
        RECT 2.115 1.535 2.285 2.860 ;
        RECT 2.115 1.365 2.445 1.535 ;
    END
  END WL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.880 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 2.880 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    ANTENNADIFFAREA 0.226200 ;
    PORT
      LAYER li1 ;
        RECT 0.455 2.290 0.825 2.750 ;
        RECT 0.455 1.535 0.625 2.290 ;
        RECT 0.455 1.365 1.565 1.535 ;
        RECT 0.655 0.795 0.825 1.365 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    ANTENNADIFFAREA 0.226200 ;
    PORT
      LAYER li1 ;
        RECT 1.535 2.290 1.905 2.750 ;
        RECT 1.735 2.075 1.905 2.290 ;
        RECT 0.795 1.905 1.905 2.075 ;
        RECT 1.735 1.195 1.905 1.905 ;
        RECT 1.535 0.795 1.905 1.195 ;
    END
  END Q_N
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 1.095 2.290 1.265 3.245 ;
        RECT 1.095 0.085 1.265 1.195 ;
        RECT 2.415 0.085 2.585 1.195 ;
        RECT 0.000 -0.085 2.880 0.085 ;
  END
END sky130_mz_ef__cfglat_1
END LIBRARY

