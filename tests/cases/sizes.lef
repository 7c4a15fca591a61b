VERSION 5.8 ;
MACRO cell_small
  CLASS CORE ;
  SIZE 0.005 BY 2.94 ;
END cell_small
MACRO cell_zero
  CLASS CORE ;
  SIZE 0 BY 2.94 ;
END cell_zero
MACRO cell_bare
  CLASS CORE ;
END cell_bare
MACRO cell_twice
  SIZE 0.48 BY 2.94 ;
  SIZE 0.96 BY 2.94 ;
END cell_twice
END LIBRARY
