# Size of stuck_mlatch for the characteriser's tests.
VERSION 5.7 ;
MACRO stuck_mlatch
  CLASS CORE ;
  SIZE 4.800 BY 7.560 ;
END stuck_mlatch
END LIBRARY
