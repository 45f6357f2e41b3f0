"""ngspice runs and shared deck lines"""
