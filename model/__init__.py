"""Filter model"""
