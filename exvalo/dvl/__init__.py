"""DVL synthesis"""
