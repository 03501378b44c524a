"""Crehold behavioural model"""
