.model emevga_fit emevga
+ gain_pivot_db=nan
