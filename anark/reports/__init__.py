"""Reports read from the build"""
