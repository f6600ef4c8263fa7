// own checks
