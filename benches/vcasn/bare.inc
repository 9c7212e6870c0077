* vcasn as it is: nothing added
