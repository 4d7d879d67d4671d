VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE lamxsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END lamxsite

MACRO lamx__einv_1
  CLASS CORE ;
  FOREIGN lamx__einv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 1.105 1.750 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.223500 ;
    PORT
      LAYER li1 ;
        RECT 1.995 1.380 2.165 1.460 ;
        RECT 0.235 1.210 2.165 1.380 ;
        RECT 0.235 0.975 0.565 1.210 ;
        RECT 1.995 1.130 2.165 1.210 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.735 0.800 0.905 1.030 ;
        RECT 0.655 0.340 0.905 0.800 ;
        RECT 0.655 0.085 0.825 0.340 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 2.400 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 2.590 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.655 3.020 0.825 3.245 ;
        RECT 0.655 2.560 0.905 3.020 ;
        RECT 0.735 1.980 0.905 2.560 ;
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 1.615 1.950 2.245 3.020 ;
        RECT 1.615 0.340 1.785 1.030 ;
    END
  END Z
  OBS
      LAYER mcon ;
        RECT 0.215 2.690 0.385 2.860 ;
        RECT 2.075 1.950 2.245 2.120 ;
        RECT 1.395 1.595 1.565 1.765 ;
        RECT 0.215 0.470 0.385 0.640 ;
        RECT 1.615 0.470 1.785 0.640 ;
      LAYER met1 ;
        RECT 2.015 2.105 2.305 2.150 ;
        RECT 2.015 1.920 2.330 2.105 ;
        RECT 1.555 0.625 1.845 0.670 ;
        RECT 2.190 0.625 2.330 1.920 ;
        RECT 1.555 0.485 2.330 0.625 ;
        RECT 1.555 0.440 1.845 0.485 ;
      LAYER li1 ;
        RECT 0.215 2.560 0.385 3.020 ;
        RECT 1.175 1.980 1.345 3.020 ;
        RECT 1.315 1.595 1.645 1.765 ;
        RECT 0.215 0.340 0.385 0.800 ;
        RECT 1.175 0.340 1.345 1.030 ;
      LAYER met1 ;
        RECT 0.185 2.845 0.415 2.920 ;
        RECT 0.185 2.705 1.550 2.845 ;
        RECT 0.185 2.630 0.415 2.705 ;
        RECT 0.230 0.700 0.370 2.630 ;
        RECT 1.410 1.825 1.550 2.705 ;
        RECT 1.365 1.535 1.595 1.825 ;
        RECT 0.185 0.410 0.415 0.700 ;
  END
END lamx__einv_1

MACRO lamx__fill_1
  CLASS CORE SPACER ;
  FOREIGN lamx__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 0.480 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 0.670 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END lamx__fill_1

MACRO lamx__inv_1
  CLASS CORE ;
  FOREIGN lamx__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.645 0.325 1.750 ;
        RECT 0.155 1.315 0.405 1.645 ;
        RECT 0.155 1.210 0.325 1.315 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.415 0.085 0.585 1.030 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 1.440 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 1.630 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.415 1.980 0.585 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 0.855 1.750 1.025 3.020 ;
        RECT 0.855 1.210 1.285 1.750 ;
        RECT 0.855 0.340 1.025 1.210 ;
    END
  END Y
END lamx__inv_1

MACRO lamx__mux2_1
  CLASS CORE ;
  FOREIGN lamx__mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 1.025 1.380 ;
        RECT 0.855 0.975 1.025 1.210 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 2.295 1.380 2.465 1.535 ;
        RECT 2.295 1.210 2.725 1.380 ;
        RECT 2.295 1.205 2.465 1.210 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.435 1.800 0.605 1.965 ;
        RECT 1.335 1.800 1.505 1.965 ;
        RECT 0.435 1.580 1.505 1.800 ;
        RECT 1.335 1.515 1.505 1.580 ;
        RECT 1.335 1.345 1.985 1.515 ;
        RECT 1.815 0.975 1.985 1.345 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.800 2.725 1.030 ;
        RECT 0.655 0.340 0.845 0.800 ;
        RECT 2.475 0.340 2.725 0.800 ;
        RECT 0.655 0.085 0.825 0.340 ;
        RECT 2.475 0.085 2.645 0.340 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 3.360 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 3.550 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.360 3.415 ;
        RECT 0.655 3.020 0.825 3.245 ;
        RECT 2.475 3.020 2.645 3.245 ;
        RECT 0.655 2.140 0.845 3.020 ;
        RECT 2.475 2.140 2.725 3.020 ;
        RECT 2.555 1.980 2.725 2.140 ;
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 2.995 1.950 3.205 3.020 ;
        RECT 2.995 0.340 3.165 1.030 ;
    END
  END X
  OBS
      LAYER mcon ;
        RECT 1.115 2.690 1.285 2.860 ;
        RECT 1.575 2.690 1.745 2.860 ;
        RECT 2.035 2.690 2.205 2.860 ;
        RECT 2.995 2.690 3.165 2.860 ;
        RECT 1.815 1.715 1.985 1.885 ;
        RECT 1.335 0.975 1.505 1.145 ;
        RECT 2.955 1.285 3.125 1.455 ;
        RECT 0.215 0.470 0.385 0.640 ;
        RECT 1.115 0.470 1.285 0.640 ;
        RECT 1.575 0.470 1.745 0.640 ;
        RECT 2.035 0.470 2.205 0.640 ;
        RECT 2.995 0.470 3.165 0.640 ;
      LAYER via ;
        RECT 1.125 2.700 1.275 2.850 ;
        RECT 1.585 2.700 1.735 2.850 ;
        RECT 2.045 2.700 2.195 2.850 ;
        RECT 3.005 2.700 3.155 2.850 ;
        RECT 1.125 0.480 1.275 0.630 ;
        RECT 1.585 0.480 1.735 0.630 ;
        RECT 2.045 0.480 2.195 0.630 ;
        RECT 3.005 0.480 3.155 0.630 ;
      LAYER met1 ;
        RECT 2.920 2.645 3.240 2.905 ;
        RECT 2.920 0.425 3.240 0.685 ;
      LAYER met2 ;
        RECT 2.950 2.615 3.210 2.935 ;
        RECT 3.010 0.715 3.150 2.615 ;
        RECT 2.950 0.395 3.210 0.715 ;
      LAYER li1 ;
        RECT 0.085 2.140 0.385 3.020 ;
        RECT 1.115 2.140 1.285 3.020 ;
        RECT 1.555 2.140 1.765 3.020 ;
        RECT 2.035 2.140 2.205 3.020 ;
        RECT 0.085 0.800 0.255 2.140 ;
        RECT 1.735 1.715 2.065 1.885 ;
        RECT 2.955 1.205 3.125 1.535 ;
        RECT 1.255 0.975 1.585 1.145 ;
        RECT 0.085 0.340 0.385 0.800 ;
        RECT 1.115 0.340 1.285 0.800 ;
        RECT 1.555 0.340 1.765 0.800 ;
        RECT 2.035 0.340 2.205 0.800 ;
      LAYER met1 ;
        RECT 1.040 2.645 1.360 2.905 ;
        RECT 1.500 2.645 1.820 2.905 ;
        RECT 1.960 2.645 2.280 2.905 ;
        RECT 1.785 1.655 2.015 1.945 ;
        RECT 1.830 1.500 1.970 1.655 ;
        RECT 1.350 1.360 1.970 1.500 ;
        RECT 1.350 1.205 1.490 1.360 ;
        RECT 2.925 1.225 3.155 1.515 ;
        RECT 1.305 0.995 1.535 1.205 ;
        RECT 2.970 0.995 3.110 1.225 ;
        RECT 0.230 0.915 1.535 0.995 ;
        RECT 0.230 0.855 1.490 0.915 ;
        RECT 1.680 0.855 3.110 0.995 ;
        RECT 0.230 0.700 0.370 0.855 ;
        RECT 0.185 0.410 0.415 0.700 ;
        RECT 1.680 0.685 1.820 0.855 ;
        RECT 1.040 0.425 1.360 0.685 ;
        RECT 1.500 0.425 1.820 0.685 ;
        RECT 1.960 0.425 2.280 0.685 ;
      LAYER met2 ;
        RECT 1.070 2.615 1.330 2.935 ;
        RECT 1.530 2.615 1.790 2.935 ;
        RECT 1.990 2.615 2.250 2.935 ;
        RECT 1.130 0.715 1.270 2.615 ;
        RECT 1.590 0.715 1.730 2.615 ;
        RECT 2.050 0.715 2.190 2.615 ;
        RECT 1.070 0.395 1.330 0.715 ;
        RECT 1.530 0.395 1.790 0.715 ;
        RECT 1.990 0.395 2.250 0.715 ;
  END
END lamx__mux2_1

MACRO lamx__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN lamx__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.085 0.325 0.765 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 0.480 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 0.670 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 2.565 0.325 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END lamx__tap_1

MACRO lamx__xorxnor2_1
  CLASS CORE ;
  FOREIGN lamx__xorxnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE lamxsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 ;
    ANTENNADIFFAREA 0.365400 ;
    PORT
      LAYER li1 ;
        RECT 0.995 1.750 1.165 1.780 ;
        RECT 1.635 1.750 1.805 3.020 ;
        RECT 2.275 1.750 2.445 1.845 ;
        RECT 0.995 1.580 2.445 1.750 ;
        RECT 0.995 1.450 1.165 1.580 ;
        RECT 2.275 1.515 2.445 1.580 ;
        RECT 1.635 0.340 1.805 0.800 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 ;
    ANTENNADIFFAREA 0.365400 ;
    PORT
      LAYER li1 ;
        RECT 2.515 2.140 2.785 3.020 ;
        RECT 0.315 1.130 0.485 1.460 ;
        RECT 1.875 1.145 2.045 1.305 ;
        RECT 2.615 1.145 2.785 2.140 ;
        RECT 1.875 0.975 2.785 1.145 ;
        RECT 2.615 0.800 2.785 0.975 ;
        RECT 2.515 0.340 2.785 0.800 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.215 0.085 0.385 0.800 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.190 2.880 1.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.650 3.070 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 0.215 1.980 0.385 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN XNOR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495800 ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.140 1.365 3.020 ;
        RECT 1.095 1.980 1.285 2.140 ;
        RECT 1.115 1.950 1.285 1.980 ;
        RECT 2.075 0.340 2.245 0.800 ;
    END
  END XNOR
  PIN XOR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.407400 ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.140 2.245 3.020 ;
        RECT 1.095 0.340 1.365 0.800 ;
    END
  END XOR
  OBS
      LAYER mcon ;
        RECT 0.315 1.210 0.485 1.380 ;
        RECT 1.115 1.950 1.285 2.120 ;
        RECT 2.075 2.320 2.245 2.490 ;
        RECT 1.880 1.580 2.050 1.750 ;
        RECT 1.875 1.135 2.045 1.305 ;
        RECT 1.115 0.470 1.285 0.640 ;
        RECT 1.635 0.470 1.805 0.640 ;
        RECT 2.075 0.470 2.245 0.640 ;
      LAYER via ;
        RECT 0.155 2.330 0.305 2.480 ;
        RECT 1.645 1.590 1.795 1.740 ;
        RECT 0.155 0.480 0.305 0.630 ;
        RECT 1.645 0.725 1.795 0.875 ;
      LAYER met1 ;
        RECT 1.560 1.780 1.880 1.795 ;
        RECT 1.560 1.550 2.110 1.780 ;
        RECT 1.560 1.535 1.880 1.550 ;
        RECT 1.560 0.670 1.880 0.930 ;
        RECT 1.575 0.440 1.865 0.670 ;
      LAYER met2 ;
        RECT 1.590 1.505 1.850 1.825 ;
        RECT 1.650 0.960 1.790 1.505 ;
        RECT 1.590 0.640 1.850 0.960 ;
      LAYER met1 ;
        RECT 0.255 1.365 0.545 1.410 ;
        RECT 0.255 1.225 2.075 1.365 ;
        RECT 0.255 1.180 0.545 1.225 ;
        RECT 1.845 1.075 2.075 1.225 ;
        RECT 1.055 2.105 1.345 2.150 ;
        RECT 1.055 1.965 2.810 2.105 ;
        RECT 1.055 1.920 1.345 1.965 ;
        RECT 2.045 0.625 2.275 0.700 ;
        RECT 2.670 0.625 2.810 1.965 ;
        RECT 2.045 0.485 2.810 0.625 ;
        RECT 2.045 0.410 2.275 0.485 ;
        RECT 0.070 2.475 0.390 2.535 ;
        RECT 2.015 2.475 2.305 2.520 ;
        RECT 0.070 2.335 2.305 2.475 ;
        RECT 0.070 2.275 0.390 2.335 ;
        RECT 2.015 2.290 2.305 2.335 ;
        RECT 0.070 0.625 0.390 0.685 ;
        RECT 1.055 0.625 1.345 0.670 ;
        RECT 0.070 0.485 1.345 0.625 ;
        RECT 0.070 0.425 0.390 0.485 ;
        RECT 1.055 0.440 1.345 0.485 ;
      LAYER met2 ;
        RECT 0.100 2.245 0.360 2.565 ;
        RECT 0.160 0.715 0.300 2.245 ;
        RECT 0.100 0.395 0.360 0.715 ;
      LAYER li1 ;
        RECT 0.655 1.145 0.825 3.020 ;
        RECT 0.655 0.975 1.645 1.145 ;
        RECT 0.655 0.340 0.825 0.975 ;
  END
END lamx__xorxnor2_1

END LIBRARY
