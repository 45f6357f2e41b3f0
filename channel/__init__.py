"""Bench channel model"""
