.model other emevga
+ gain_pivot_db=14.3627385
