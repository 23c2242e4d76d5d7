"""Characterisation: ngspice decks, runs, measurements and Liberty"""
