"""Bench decks and their figures"""
