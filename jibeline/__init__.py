"""jibeline"""
