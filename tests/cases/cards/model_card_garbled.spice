.model emevga_fit emevga
+ gain_pivot_db=14.3627385
+ slope_db_v=fifty
