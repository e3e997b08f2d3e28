VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO oc_tspc_div2_1
  CLASS CORE ;
  FOREIGN oc_tspc_div2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.143000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 1.290 1.560 2.340 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.421600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 2.000 4.240 3.000 ;
        RECT 4.080 1.200 4.400 2.000 ;
        RECT 4.080 0.500 4.240 1.200 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 1.125 2.740 1.285 3.560 ;
        RECT 3.570 2.300 3.730 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 0.220 1.300 0.760 ;
        RECT 3.570 0.220 3.730 0.960 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.720 3.220 2.020 3.390 ;
        RECT 0.870 3.020 1.000 3.200 ;
        RECT 1.720 3.090 3.430 3.220 ;
        RECT 3.300 3.020 3.430 3.090 ;
        RECT 3.840 3.020 3.970 3.200 ;
        RECT 0.870 1.880 1.000 2.720 ;
        RECT 3.300 2.540 3.430 2.720 ;
        RECT 3.840 1.880 3.970 2.280 ;
        RECT 0.870 1.750 3.970 1.880 ;
        RECT 0.870 0.630 1.000 1.750 ;
        RECT 3.615 1.580 3.970 1.750 ;
        RECT 1.720 0.850 2.020 1.150 ;
        RECT 2.200 0.980 2.500 1.150 ;
        RECT 3.840 0.980 3.970 1.580 ;
        RECT 2.200 0.850 3.120 0.980 ;
        RECT 1.720 0.780 1.850 0.850 ;
        RECT 2.990 0.680 3.120 0.850 ;
        RECT 0.870 0.300 1.000 0.480 ;
        RECT 1.720 0.300 1.850 0.480 ;
        RECT 2.990 0.300 3.120 0.480 ;
        RECT 3.840 0.300 3.970 0.480 ;
      LAYER Metal1 ;
        RECT 1.740 3.110 2.000 3.370 ;
        RECT 0.190 1.110 0.350 3.000 ;
        RECT 1.785 1.760 1.945 3.110 ;
        RECT 3.030 1.810 3.190 3.000 ;
        RECT 3.635 1.810 3.895 1.860 ;
        RECT 1.785 1.600 2.340 1.760 ;
        RECT 2.180 1.130 2.340 1.600 ;
        RECT 2.690 1.650 3.895 1.810 ;
        RECT 1.740 1.110 2.000 1.130 ;
        RECT 0.190 0.950 2.000 1.110 ;
        RECT 0.570 0.500 0.730 0.950 ;
        RECT 1.740 0.870 2.000 0.950 ;
        RECT 2.180 0.870 2.480 1.130 ;
        RECT 2.180 0.500 2.340 0.870 ;
        RECT 2.690 0.500 2.850 1.650 ;
        RECT 3.635 1.600 3.895 1.650 ;
  END
END oc_tspc_div2_1
END LIBRARY

