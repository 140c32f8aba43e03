"""Phase model of the twin loop"""
