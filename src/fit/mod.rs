// model fitting
