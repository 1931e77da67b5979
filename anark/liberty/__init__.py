"""Liberty stage: cell records, admission and merge"""
