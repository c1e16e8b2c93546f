# Size of unit_mlatch for the characteriser's tests.
VERSION 5.7 ;
MACRO unit_mlatch
  CLASS CORE ;
  SIZE 4.800 BY 7.560 ;
END unit_mlatch
END LIBRARY
