"""Charge-pump doubler measurements"""
