"""Crehold inversion-level sizing"""
