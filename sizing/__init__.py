"""latisk sizing study: npn13G2 extraction and the paper's noise optima"""
