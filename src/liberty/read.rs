// Liberty reader
