"""Stock OpenROAD flow of the calibration logic."""
