# Planted case: a LEF abstract of div8 for the datasheet test
VERSION 5.7 ;
MACRO div8
  CLASS BLOCK ;
  FOREIGN div8 ;
  ORIGIN 1.100 0.665 ;
  SIZE 21.980 BY 14.995 ;
  PIN clk
    PORT
      LAYER met2 ;
        RECT 9.760 -0.665 10.020 3.190 ;
    END
  END clk
  PIN vdd
    PORT
      LAYER met1 ;
        RECT -1.100 13.000 20.880 14.330 ;
        RECT -1.100 6.000 20.880 7.000 ;
    END
  END vdd
END div8
END LIBRARY
