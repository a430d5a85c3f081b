"""Layout of the stage"""
