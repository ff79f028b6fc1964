VERSION 5.8 ;

MACRO OTHER
  SIZE 9.6 BY 3.36 ;
  OBS
    LAYER Metal2 ;
      RECT 0 0 9.6 3.36 ;
  END
END OTHER

MACRO SHAPES
  CLASS CORE ;
  SIZE 2.4 BY 3.36 ;
  SITE ElmSite ;
  PIN A
    PORT
      LAYER Metal2 ;
        RECT 0.1 0.1 0.3 3.0 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0 0 2.4 3.36 ;
    LAYER Metal2 ;
      RECT 0.5 0.5 1.5 0.7 ;
      RECT 1.3 0.5 1.5 2.5 ;
      RECT 2.0 1.0 2.2 1.4 ;
  END
END SHAPES

END LIBRARY
