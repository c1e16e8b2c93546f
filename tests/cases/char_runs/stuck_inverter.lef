VERSION 5.7 ;
MACRO stuck_inverter
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
END stuck_inverter
END LIBRARY
