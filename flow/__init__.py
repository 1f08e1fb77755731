"""Stock OpenROAD flow of the trim logic"""
